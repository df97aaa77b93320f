Square-law cells
================

sqn and sqp are the two difference-of-squares cells of gm_r2r, and outcopy repeats their output
stage for gm_fw's damping output. In this round their drains were moved so that the input
devices stay saturated with the inputs at either rail, the copy stage was mended, and the P
cell's curve was brought nearer the N cell's. Every figure comes from the schematic (xschem
netlists with estimated wire loads) and names its bench and corner. The cells bench (``benches/cells.sp``) runs sqn at
0.8 uA and sqp at 1.57 uA of bias from bench sources, with the outputs held at 0.6 VDD, next
to bare copies of their input quads whose level shifters get the cell's own M3 current and an
ideal loop. It records figures and judges none.

How the cells hold their drains
-------------------------------

In sqn the input drains d1 and d2 are held by flipped-follower sensors, and the level-shifter
drains d3 and d4 by the folds M7 and M8. In the first cut both sat on one cascode bias vcp,
which left d3 0.48 V under its gate at ff, 70 C and 1.89 V. M7 and M8 now have their own bias
vcl (a wide diode MCL on a sink MNCL from nb, decoupled by MK4), and vcp is raised by a wider
diode MC, so the sensor drains follow. sqp mirrors this: vcl is an NMOS diode fed from pb, and
a wider MC lowers vcn and with it d1 and d2.

Raising the drains takes Vsd from the sensors and their copies, so they got a larger W/L
(sqn 6 um by 1 um instead of 4 um by 2 um, sqp 8 um by 2 um instead of 2 um by 2 um) and the
copy cascodes got wider still (24 um and 16 um). sqn's sensors are short because the sensor
node's capacitance sets the cell's phase, and with it the filter's Q (see "Wide sensors moved
the cutoff away from its test-mode prediction"). A cascode whose Vsg moves little with the
signal keeps the copy's Vsd close to the sensor's, which is what the copy knee had lacked (see
"Sensor copies near their knee compress the N cell"). outcopy's copies got the same sizes as
the cells' own.

The table gives the margin Vt - Vgd of the input device M1 and the level shifter M3 with both
inputs at the rail (VDD for sqn, 0 V for sqp), and G there against G at the working point
(VDD - 0.3 V for sqn, 0.3 V for sqp). A positive margin means the device is still saturated.

.. list-table:: Rail ends (cells bench, schematic)
   :header-rows: 1

   * - figure
     - first cut, ff_hot
     - now, ff_hot
     - now, tt
   * - sqn M1 / M3 margin at vcm = VDD
     - -11 / -103 mV
     - 67 / 71 mV
     - 62 / 172 mV
   * - sqn G at VDD against VDD - 0.3 V
     - -15.8 %
     - -1.8 %
     - -1.2 %
   * - sqp M1 / M3 margin at vcm = 0 V
     - -67 / -78 mV
     - 81 / 56 mV
     - 274 / 253 mV
   * - sqp G at 0 V against 0.3 V
     - -3.5 %
     - -0.8 %
     - -0.2 %

The gm bench at tt (gm_r2r, schematic, with 12 um by 2 um sensors in sqn) read 13.61 uS at
0 V, 13.45 uS at mid-rail and 13.25 uS at 1.8 V. Its worst point is in the handover (14.35 uS
at 0.71 V, gm_dev_pct 6.7 % against 4.1 % in the first cut), where cmbias's lift and dead
zones are still fitted to the first-cut cells. The ac bench in the same state gave 297 kHz
and 0.58 dB of gain_flatness at tt, which misses the specification's 0.5 dB for the same
reason. The margin run at trim code 63 and at ff, 70 C, 1.71 V has not been made.

Deviation from linear
---------------------

thd_low_cm drives gm_in's P cell and feeds back through gm_fb's N cell, so its third harmonic
goes with the difference of the two cells' curves. The deviation below is the chord at
+-0.2 V differential over the small-signal G, less one (negative is compressive). The bare
quads show what the devices alone give, the cells what the copy stage makes of it.

.. list-table:: Deviation at 0.2 V differential, % (cells bench, schematic)
   :header-rows: 1

   * - corner
     - bare N
     - bare P
     - sqn
     - sqp
     - sqp - sqn
     - first cut, sqp - sqn
   * - tt
     - -0.92
     - 1.47
     - -1.89
     - 0.63
     - 2.52
     - 4.22
   * - ss_cold
     - -0.56
     - 0.49
     - -1.94
     - -0.58
     - 1.36
     -
   * - ff_hot
     - -1.62
     - 1.92
     - -2.33
     - 1.27
     - 3.60
     - 5.11
   * - sf
     - -0.78
     - 0.08
     - -1.96
     - -0.62
     - 1.34
     -
   * - fs
     - -1.06
     - 2.37
     - -1.87
     - 1.43
     - 3.30
     -

The first-cut column comes from the same bench on the first-cut cells. The bare quads run at
the level-shifter current of their cell at that corner (0.87 uA to 0.88 uA for sqn, 1.68 uA to
1.73 uA for sqp).

The devices alone are 1.0 % to 3.7 % apart, and no P size closes that at 1.57 uA and 13 uS:
short runs of the bare P quad at matched G (1.05/4.5, 2.3/10 and 3.4/16 um) give the same
deviation within 0.15 % at every corner, because the inversion level is set by G over the
current. What does move the P curve is its inversion. sqp's level-shifter sinks M5 and M6 went
from 4.8 um to 5.3 um, so the pair runs at about 10 % more current, which lifts G_P from 12.6 uS
to 13.6 uS at tt and takes 0.4 % off the P deviation. sqp's lower drains also bring its sensors
nearer their knee, which compresses the P cell by 0.6 % to 1.1 % against its devices. sqn's
copy stage still compresses by 0.7 % to 1.4 % more than its devices, mostly from its copies'
Vsd falling as the cascodes take more Vsg. The cells agree within 1.4 % at ss_cold and sf, and
within 2.5 % to 3.6 % at tt, fs and ff_hot.

G_P/G_N of the cells at their design currents is 1.028 at tt, 1.047 at ss_cold, 0.984 at
ff_hot, 1.031 at sf and 0.989 at fs (cells bench), so the untrimmed ratio sits inside the
trim's range at every corner.

.. list-table:: thd_low_cm attempts, dB (thd bench, schematic, code 32)
   :header-rows: 1

   * - attempt
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - first cut (its sign-off run)
     - -39.65
     - -42.09
     - -38.43
     - -42.20
     - -38.66
   * - 1: vcl, raised drains, wide sensors and cascodes in both cells
     - -44.91
     -
     -
     -
     -
   * - 2: sqn's nb currents cut to a third for noise, vcl and vcp diodes resized
     -
     -
     - -41.26
     -
     -
   * - 3: sqp drains 50 mV lower (MC 2.5 um), vcl diode 1.2 um (ff_hot) or 2 um (tt, fs)
     - -44.31
     -
     - -41.93
     -
     - -42.25
   * - 4: sqp level-shifter sinks 5.3 um
     - -45.55
     - -50.42
     - -42.25
     - -51.71
     - -43.11
   * - 5: sqn sensors 6 um by 1 um for phase, outcopy's MCPN back at 0.42 um
     - -44.34
     - -48.11
     - -41.48
     - -48.84
     - -42.19

Attempt 4 ran ss_cold, ff_hot and sf with its own sizes; its tt and fs come from a rerun
after a clamp change that does not act in normal operation. thd_high_cm stays met: -55.76 dB
at tt, -54.76 dB at ss_cold, -54.76 dB at ff_hot, -55.15 dB at sf and -55.89 dB at fs
(attempt 5). thd_low_cm meets the specification's -40 dB at every corner. The aim of -43 dB at
nominal is reached at tt, ss_cold and sf and missed at ff_hot (-41.48 dB) and fs (-42.19 dB).
Attempt 5 gave back 0.8 dB to 2.9 dB of attempt 4 to keep the test-mode prediction within
its row. The remaining gap at ff_hot is the devices' own 3.5 %. A scratch run of the bare N
quad with W = 1.2 um at 0.7 uA of level-shifter current (same G within 1.3 %) moves the N
deviation by +0.6 % at tt and +0.3 % at ff_hot, which is the next step. It changes the N cell
that sets the filter's noise, so it was not made in this round.

Noise
-----

The wide sensors and the raised level-shifter drains first took input_noise to 321.4 uVrms at
ff_hot (see "The rail-end fix raised the filter's noise over its limit"). sqn's nb branch now
sets every sink at a twenty-first of I_N instead of a seventh, which brings the noise bench at
ff_hot to 288.7 uVrms with the final cells, against the specification's 300 uVrms.

Off state
---------

Both cells switch off when their bias goes, through clamps on the shunt-device gates. The
clamps are driven by bias detectors, which must let go at a few nA, because in the handover
cmbias ramps each cell's bias up from zero and the cell has to follow it all the way (see
"sqn's off-state clamp held the N cell off up to 166 nA of bias"). sqn's detector now lets go
at 0.2 nA (ss, 0 C) to 3.2 nA (ff, 70 C), and sqp's at 5 to 10 nA at ff, 70 C (DC sweeps of
the bias on the extracted cells, design-time scratch decks, not kept).

The cells bench moves one input of a second instance of each cell to the rail that starves it
(inp to 0 V for sqn, to VDD for sqp), removes the bias at 20 us and reads the supply current
40 us and 1 ms later.

.. list-table:: Off state after the bias has gone (cells bench, schematic, ``signoff sim signoff/diverserailfilter.toml cells --schematic --samples 0``)
   :header-rows: 1

   * - corner
     - sqn supply, 40 us
     - sqn output, 40 us
     - sqn supply, 1 ms
     - sqp supply, 40 us
     - sqp supply, 1 ms
   * - tt
     - 3.97 uA
     - 423 nA
     - 0.58 nA
     - 13.3 nA
     - 0.42 nA
   * - ss_cold
     - 2.75 uA
     - 233 nA
     - 0.74 nA
     - 10.0 nA
     - 0.29 nA
   * - ff_hot
     - 26.0 nA
     - 0.11 nA
     - 11.7 nA
     - 18.5 nA
     - 14.3 nA
   * - sf
     - 4.06 uA
     - 260 nA
     - 0.40 nA
     - 3.6 nA
     - 0.31 nA
   * - fs
     - 4.25 uA
     - 746 nA
     - 5.5 nA
     - 22.0 nA
     - 5.9 nA

sqn now needs between 40 us and 1 ms to switch off at every corner but ff_hot. Without bias,
bias_n discharges through its diode by leakage, and the detector waits until the current
that is left falls under its low threshold. This is the price of a cell that works through the
handover, and it matters only when the common mode falls through the handover faster than
that. Before, the bench kept a 100 Mohm resistor on the N bias node, which left about 13 nA of
bias, so its earlier figures at ss_cold and sf (3.60 uA and 5.04 uA) were of a cell still
biased. sqp's clamp used to watch only its level-shifter drains and stayed on with inp at VDD
(7.27 uA at tt). It now also watches its own bias, as sqn does (see "The level-shifter
detector does not see a starved P cell at a rail input either").

Operating points
----------------

In the first cut the gm bench at tt (schematic) needed source stepping at vcm = 1.67 V to
1.71 V and the transient operating point at 1.73 V, where gm_in's P cell has no bias and both
inputs sit near VDD. That is the state in which sqp's old clamp did not fire: g9 and g10 were
held by nothing but leakage, so the operating point had no well-defined solution. With the
bias detectors of sqp the same bench reaches every point by gmin stepping, with no source
stepping and no transient operating point. Dynamic gmin stepping still gives way to true gmin
stepping wherever a P cell is off (vcm of 0.84 V and above), because its unbiased nodes carry
only leakage.

Mismatch
--------

A delvto sensitivity run of gm_r2r at tt, on the cells before the degeneration below (sqn, sqp
and cmbias at code 32, a design-time scratch deck, not kept) moves one device at a time by its
own Pelgrom sigma (the kit's mismatch coefficients: 5.456 mV um for nfet_01v8_lvt, 10.89 mV um
for pfet_01v8_lvt, 3.356 mV um for nfet_01v8 and 5.856 mV um for pfet_01v8) and reads G at mid-
rail (vcm = VDD/2, vref = 0.3 VDD, as in the integrators) and G_P/G_N (vcm of 0.3 V against 1.5
V, vref 0.742 V).

.. list-table:: Sensitivity of G to one sigma of each device's threshold, % (tt, schematic)
   :header-rows: 1

   * - devices
     - sigma(Vt)
     - G at mid-rail, each
     - G_P/G_N, each
   * - sqn sensors MS1, MS2
     - 4.45 mV
     - -2.40
     - +2.46
   * - sqn copies MP1, MP2, MQ1, MQ2
     - 4.45 mV
     - +1.23
     - -1.22
   * - sqn bias input MB
     - 1.93 mV
     - -0.56
     - +0.56
   * - sqn input quad M1 to M4
     - 1.86 mV
     - -0.39 to +0.37
     - +0.39 to -0.37
   * - sqn level-shifter sources M5, M6
     - 1.77 mV
     - +0.25
     - -0.25
   * - sqp sensors MS1, MS2
     - 0.84 mV
     - 0
     - +0.68
   * - every other device, root sum of squares
     -
     - 0.9
     - 1.8
   * - all 222 devices, root sum of squares
     -
     - 4.40
     - 4.81

The sensors and their copies alone gave 4.2 % of sigma(G) per transconductor: a sensor's
threshold error goes straight into the ratio of copy to sensor, at the gm/I of a sensor in
moderate inversion. The test-mode prediction goes as G_in / sqrt(G_fw G_fb), so this is about
5.4 % sigma of the prediction. The testmode bench over its five fixed-seed samples at tt gives
0.44 % to 11.18 %, two samples over the specification's 8 % (first cut 10.83 %), and gm_in's
mid-rail G spreads with a sigma of 0.82 uS (6.2 %). A higher Vsd(sat) at the same area (3 um by
2 um, with outcopy's copies to match) halved the sensors' share of sigma(G) in a scratch deck
but raised the sensor lag enough to take the test-mode prediction to 10.15 % at tt, so it was
not adopted ("Attempts on missed rows", attempt 4). The plan's way out is to lower their gm/I by degeneration or a higher Vsd(sat)
rather than by area, because sixteen times the sensor area would cost the phase that the
test-mode prediction needs (see "Wide sensors moved the cutoff away from its test-mode
prediction"), and the headroom for a higher Vsd(sat) has to come from the rail-end margins
above. sqn's sensors and copies are now degenerated instead (see "Degenerated sensors" below).

The thd bench over the same five samples at tt gives thd_low_cm from -48.51 dB to -42.54 dB
and thd_high_cm from -48.06 dB to -41.19 dB, every sample inside the specification's -40 dB
(first cut, thd_low_cm: -38.19 dB worst). gain_flatness_mismatch has not been run on these
cells.

Degenerated sensors
-------------------

Each of sqn's sensors MS1 and MS2 and copies MP1, MP2, MQ1 and MQ2 has a triode pfet_01v8 of
W 1 um, L 1.2 um with its gate on vss in its source (MRS1, MRS2, MRP1, MRP2, MRQ1, MRQ2), about
21 kohm at 0.9 uA. outcopy's four N copies MNP1, MNP2, MNQ1 and MNQ2 get the same (MRNP1,
MRNP2, MRNQ1, MRNQ2), or gm_fw's damping copies lose their ratio. With gm R near 0.3 the
share of sigma(G) from these devices falls to about 0.6 of its value, for 59 mV of Vsd at the
2.8 uA peak ("Attempts on missed rows", attempt 5 under test_mode_prediction_mismatch, for the
scratch-deck figures).

The degeneration lowers the sensor's effective gm by about 1.3, which slows the drawn sensor
loop, so the follower sinks M13 and M14 are 2 um wide (two twenty-firsts of I_N, drawn as two
1 um parts). MK1 and MK2 stay at 4 um, because a wider compensation holds the loop as well but
moves the cutoff from its prediction (see "Wider loop compensation in sqn moves the cutoff from
its prediction").

The ten degeneration pfets carry nrd and nrs of 0.14 / W in the schematics, the kit's default
and what the extraction gives the drawn ones, where every other device carries 0.29 / W. The
kit puts about 1850 ohm per square on the diffusion of a 1 um pfet, so with 0.29 / W outcopy's
copies (simulated from the schematic) had 2.6 % more degeneration than sqn's sensors (from the
extraction), and the filter's Q rose (see "Schematic diffusion squares left outcopy's
damping copies short").

These figures come from the extracted core, with outcopy from its schematic:

.. list-table::
   :header-rows: 1

   * - figure
     - main's cells
     - degenerated
     - run
   * - test_mode_prediction at tt
     - 7.06 %
     - 6.933 %
     - ``signoff sim signoff/diverserailfilter.toml testmode --corner tt --samples 0``
   * - test_mode_prediction at sf
     - 7.95 %
     - 7.545 %
     - the same with ``--corner sf``
   * - test_mode_prediction, 5 samples at tt
     - 2.93 to 12.69 %
     - 1.25 to 8.205 %
     - ``testmode --corner tt -j 2``
   * - thd_low_cm, 5 samples at tt
     - -37.49 dB worst
     - -40.34 dB worst
     - ``thd --corner tt -j 2``
   * - input_noise at ff_hot
     - 287.3 uVrms
     - 283.68 uVrms
     - ``noise --corner ff_hot --samples 0``
   * - core_loop_stability, tt / ss_cold / ff_hot
     - 19.29 / 17.11 / 13.70 %
     - 14.31 / 12.45 / 14.09 %
     - ``signoff run signoff/diverserailfilter_core.toml``

The figures for main's cells come from the core's sign-off run, the clean-clone run of .ci/run
and, for the nominal prediction at tt, a run of main's present cells in the same way. In the
design as drawn now, the bias detector's MSD2 and MBK sit in a layout row of their own, and
the same benches give 6.882 % at tt, 7.485 % at sf, 0.35 to 6.07 % over 5 samples at tt
(met), -39.72 dB worst of 5 samples for thd_low_cm (missed by 0.28 dB) and 14.4 % on the loops
bench at tt. Those samples are other dies than the ones in the table, because every device
added to a netlist moves the mismatch draw of the devices after it.

The circuit as it is now (with the CMFBs' longer sinks and the larger C1 and C2) gives 0.56 to
6.98 % over the five samples at tt (``signoff sim signoff/diverserailfilter.toml testmode
--corner tt -j 5``, extracted core), and its nominal prediction sits 6.05 % under the simulated
cutoff. Over seeds 1 to 19 the error misses 8 % on five draws, none of them among the five
samples (see "The test-mode prediction meets its mismatch row on its own samples only").

A delvto sensitivity run of the present gm_r2r alone (schematic, tt, both inputs at 0.9 V,
outputs held at 1.08 V, vref 0.54 V as in the integrators, each of its 485 devices moved in
turn by a gate source of its own Pelgrom sigma, G at 10 kHz; scratch, not kept) gives 2.82 %
sigma of G per transconductor:

.. list-table:: Sensitivity of G to each device's threshold, present cells (tt, schematic)
   :header-rows: 1

   * - devices
     - G, each
     - share of the variance
   * - sqn sensors MS1, MS2 (6 um by 1 um)
     - +1.38 %
     - 48 %
   * - sqn copies MP1, MP2, MQ1, MQ2
     - -0.70 %
     - 25 %
   * - sqn quad M1 to M4
     - +-0.37 %
     - 7 %
   * - sqn bias input MB
     - +0.70 %
     - 6 %
   * - sqn M5 to M8
     - -0.32, -0.24 %
     - 4 %
   * - cmbias, all 368 devices
     - 0.84 % in all
     - 9 %


Checks at tt
------------

The final cells were run on the filter's own benches at tt (schematic, code 32).

.. list-table::
   :header-rows: 1

   * - figure
     - first cut
     - now
     - bench
   * - test_mode_prediction
     - 5.5 %
     - 6.04 %
     - testmode
   * - input_noise at ff_hot
     - 299.5 uVrms
     - 288.7 uVrms
     - noise
   * - cmfb1 / cmfb2 phase margin
     - 74 / 72 deg
     - 74.8 / 72.3 deg
     - cmfb
   * - loop_stability (overshoot)
     - 7.0 %
     - 7.7 %
     - loops
   * - startup settling, common-mode error, gain error
     - 19.7 us
     - 22.3 us, 3.6 mV, 0.11 dB
     - startup
   * - supply current
     - 58 uA
     - 59.0 uA
     - idd
   * - G of sqn and sqp at their design currents
     - 13.06 and 12.93 uS
     - 13.26 and 13.64 uS
     - cells

Device changes
--------------

For the layout of the drawn core these are the devices that changed. Every other device keeps
its first-cut size.

.. list-table::
   :header-rows: 1

   * - cell
     - added
     - resized
   * - sqn
     - MCL (pfet_01v8_lvt 2.5/10), MNCL (nfet_01v8 4.17/16), MK4 (pfet_01v8_lvt 4/4), MRS1
       MRS2 MRP1 MRP2 MRQ1 MRQ2 (pfet_01v8 1/1.2)
     - MC 0.42 to 0.85 um, MNB 1 to 3 um, MNC 1.39 to 4.17 um, MS1 MS2 MP1 MP2 MQ1 MQ2 4/2 to
       6/1, MPC1 MPC2 MQC1 MQC2 6 to 24 um wide, M13 M14 1 to 2 um wide
   * - sqp
     - MCL (nfet_01v8 2/16), MPCL (pfet_01v8_lvt 2/4), MK4 (nfet_01v8_lvt 4/4), MSD3 MSD4
       (nfet_01v8 0.42/16), MSD5 (nfet_01v8 0.42/4)
     - MC 0.42 to 2.5 um, M5 M6 4.8 to 5.3 um, MS1 MS2 MP1 MP2 MQ1 MQ2 2 to 8 um wide,
       MPC1 MPC2 MQC1 MQC2 10 to 16 um wide
   * - outcopy
     - MRNP1 MRNP2 MRNQ1 MRNQ2 (pfet_01v8 1/1.2)
     - MNP1 MNP2 MNQ1 MNQ2 4/2 to 6/1, MNPC1 MNPC2 MNQC1 MNQC2 6 to 24 um wide, MPP1 MPP2
       MPQ1 MPQ2 2 to 8 um wide, MPPC1 MPPC2 MPQC1 MPQC2 10 to 16 um wide, MCNP 0.42 to 2.5 um
