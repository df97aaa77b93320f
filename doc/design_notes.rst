Design notes
============

This note explains how diverserailfilter works, block by block, for a colleague who will pick
it up. Each figure names the bench and corner that made it and whether it came from the
schematic (xschem netlists, with estimated wire loads for the cells that are not drawn) or
from the extracted layout of sqn, sqp and cmbias. The locked rows and their state at every
corner are in the README and in ``signoff/pending``.

Filter
------

The filter is a gm-C biquad. gm_in drives node 1 (n1p, n1n) through switch S1, gm_fw integrates
node 1 onto node 2 (outp, outn), gm_fb feeds node 2 back to node 1 with its inputs crossed, and
a second output pair of gm_fw (outcopy) is crossed onto node 1 as the damping term. Each floating
capacitor is two cap_mim_m3_1 halves with swapped plates: 2 x 39 x 39 um for C1 and
2 x 54.8 x 54.8 um for C2. Each node also carries 0.4 pF of MIM to vss per side inside its CMFB, which
counts at half in the differential node capacitance. With G near 13 uS this puts the cutoff at
248 kHz at tt (ac bench, clean-clone run of .ci/run, extracted core). G rises as the temperature falls on the
fixed 1 uA bias, so the cutoff spans 190 kHz (ss, 70 C, 1.71 V, high R and C, 1 pF per side) to
333 kHz (ff, 0 C, 1.89 V, low R and C, unloaded) in the cutoff bench of the same run, and C1 and C2 are sized to
centre that span in the 170 to 350 kHz window (doc/failures/cutoff-centring.rst).

Every transconductor is the same SPICE subcircuit gm_r2r: an N cell (sqn), a P cell (sqp) with
inputs and outputs in parallel, and their bias generator (cmbias). gm_fw and gm_fb have their
common-mode input at vhalf = VDD/2 and their handover reference at vref_int = 0.3 VDD. VDD/2 then
lies well past the handover, so their P cells carry nothing. The review bench measured
0.022 nA of P bias in that state at tt.

References and bias
-------------------

The 1 uA ib pin is sunk into an NMOS diode and folded once into a PMOS diode, whose copies give
1 uA to each of the three generators, the two CMFBs and the vref_in replica. A ladder of ten
180 kohm res_high_po_0p35 units (1 uA) gives vcmo = 0.6 VDD, vhalf = 0.5 VDD and
vref_int = 0.3 VDD, each tap filtered by 0.8 pF of MIM. vref_in sits midway between a replica
of the N cell's lower edge and a replica of the P cell's upper edge, so the handover is centred
in the gap between the two cells' full-bias edges at every corner. The ac bench reads it at
0.753 V at tt, 0.674 V at ss_cold and 0.834 V at ff_hot (schematic). "Bias generator" has the
edges per corner and the replicas.

The input common mode is sensed by two strings of six 200 um res_high_po_0p35 units
(1.2 Mohm per side). The benches drive the inputs through 10 kohm per side, where the 2.4 Mohm
of differential input resistance costs under 0.05 dB.

Square-law cells
----------------

The sizes in this section are those of the first cut. "Square-law cells" gives what changed
since: the own cascode bias of the level-shifter folds, the raised and wider sensors, the
quieter sinks and sqp's bias detectors.

sqn follows the paper's circuit (section III, Fig. 2). M1 to M4 are nfet_01v8_lvt at
W/L = 1.08/8 um, each pair's bodies tied to its shared source node (this needs isolated p-wells
in layout). The level shifters M3 and M4 run at the bias current I_N, held constant by a folded
loop (M7 with its gate on an internal cascode bias, M9 as the shunt sink). The input drains go
to flipped-follower current sensors held about one Vdsat below vdd, and PMOS copies of the
sensors with NMOS low-voltage-cascode mirrors give outp = Id1 - Id2 and outn = Id2 - Id1.
Every internal current is a copy of I_N, so at I_N = 0 the cell is off. The output mirrors and
the fold and sensor sinks are long and run at low current, because their thermal noise, not
the input pair's, set the filter's noise in the first cut. At I_N = 0.8 uA the cell gives
G = 13.01 uS and draws 8.7 uA at tt (cell-level run, schematic).

Both cells carry an off-state clamp on the gates of their shunt devices. A cell whose bias is
taken away otherwise keeps those gates charged and goes on conducting into its sensors, which
held node 1's common mode off for about 100 us after power-up (see
doc/failures/startup-p-cell-off-state.rst). In sqp the clamp fires when a starved level
shifter's drain leaves its normal range, in sqn when the cell's own bias node falls.

sqp is the complement with pfet_01v8_lvt at 1.05/4.5 um, wells tied to their own sources, and
runs at 1.57 uA per device for the same G. The P devices are in stronger inversion than the N
devices, which makes the P cell's curve bend the other way from the N cell's at 0.2 V. This
matters at 0.3 V common mode, where the P cell of gm_in is the input and the N cell of gm_fb the
feedback (thd bench: -39.7 dB at tt, -38.4 dB at ff_hot, both over the -40 dB row).

outcopy repeats the copy-and-mirror output stage of both cells from their sensor nodes.

Bias generator
--------------

cmbias is the paper's N half and its complementary P half (section III, Fig. 3 and Fig. 4),
with vcm only on the input gates and both level shifters on vref. Each half has a series
current limiter. A handover lift takes the smaller of the two half currents through a series
chain and adds a fitted share of it to both outputs. Each output has a dead zone, a fixed
current subtracted with a floor at zero, so a small share is exactly nothing. The limits, the
P scale, the lift and the dead zones were fitted to the gm(I) curves of the real sqn and sqp at
tt. The devices that define the full currents (the ib units, the limiters, the sense copies and
the output mirrors) are W/L = 2/16 units or longer, which keeps the spread of the full N
current at 1.3 % (sigma over the six fixed-seed samples of the review bench at tt) instead of
5 % in the first sizing.

At ss_cold the P cell's upper edge (about 0.60 V) falls below the N cell's lower edge (about
0.72 V), so the handover runs in the gap with both cells at partial current. The generator's
ramps are steep enough to hand the whole current over inside it, and its P output passes
through the 6-bit production trim described below. "Bias generator" gives the edges, the
P-path table, the trim's range and steps and the mismatch table; "Square-law cells" gives the
cells' rail ends, their deviation from linear and the sensitivity of G.

P trim and its search
---------------------

gm_in's P scale is trimmed once in production. The code (ptrim0 to ptrim5, code 32 untrimmed)
steers unit legs of cmbias's P output mirror, so the handover ramp and the P plateau move
together. gm_fw and gm_fb are wired to code 32, and their P cells carry nothing anyway.

The tester finds the code at 27 C and 1.8 V in test mode. It measures G at an input common
mode of VDD - 0.3 V (the N cell alone) and at 0.3 V (the P cell alone), each as the linear
term of a cubic fit over 0, +-25 mV and +-50 mV steps, so offset and the cubic bend drop out.
A successive approximation from the top bit keeps each bit while G_P/G_N stays at or under 1,
and the code above the result is measured too, so the residual is half a step. A code of 0 or
63 is flagged as saturated. ``tester/trim.py`` holds the procedure and writes the same search
as ngspice commands, which the ac, thd and gm benches include before their own measurement.
The benches' search takes each G as the small-signal slope at the step's common mode, the
limit of the fit's linear term, because five DC steps cost five operating points of the whole
filter each; its decisions and outputs are those of the tester's procedure. The search reads the
corner's supply, temperature and pad voltages from the sources and from .temp, and never
measures a code twice, so it costs seven operating points (eight when the code comes out 0).
Each of these benches therefore finds its own code in the same run and mismatch draw, then goes
back to the corner's temperature and supply and measures. They print trim_code,
trim_saturated, trim_untrimmed_ratio (the first step, at code 32) and trim_ratio; the gm bench
also measures the ratio again after its sweep (trim_recheck_ratio), which shows that the
search and the measurement saw the same draw. The gain over common mode is trimmed and the
offset is not.

The ac bench measures the gain at 10 kHz over the input common mode in one transient. The
common mode is held at each point for 30 us and then one period of a 10 mV peak differential
tone, and is moved to the next point in 20 us. The points are mid-rail first (the reference),
then 0 V to VDD on a 25 mV grid with both ends, with 5 mV steps over vref_in +- 0.15 V where the
handover lies. The post script takes the tone's amplitude at the output over that at the source
in each window, and fails on a gap in the points or when the transient's mid-rail gain differs
from an AC analysis at 10 kHz by more than 0.05 dB. We went this way because every operating
point of the whole filter from scratch needs gmin stepping (doc/failures has the note), while a
time step settles from the last one in two or three iterations.

Note that the transient lags the static curve where the gain changes fastest, at the edges of
the notch under vref_in. At tt (extracted core, code 19) operating points with a 10 kHz AC
analysis at single common modes give the gain against mid-rail as below, beside the bench's
transient with 30 us and 120 us of settling. Every other point of the sweep agrees to 0.0001 dB
between the two settling times.

.. list-table::
   :header-rows: 1

   * - common mode (V)
     - operating point and AC (dB)
     - transient, 30 us (dB)
     - transient, 120 us (dB)
   * - 0.683
     - -0.474
     - -0.446
     - -0.446
   * - 0.688
     - -0.802
     - -0.769
     - -0.769
   * - 0.690
     - -0.941
     - not a point
     - not a point
   * - 0.693
     - -0.345
     - -1.089
     - -0.991
   * - 0.698
     - -0.310
     - -0.306
     - -0.306
   * - 0.808
     - +0.194
     - +0.200
     - +0.200
   * - 0.813
     - -0.017
     - +0.029
     - -0.025

So the transient's 1.09 dB at tt comes from one point, 0.693 V, that has not reached its static
gain after 120 us. The bench therefore measures the four points that deviate most in the
transient again, each by an operating point and an AC analysis at 10 kHz, and the post script
takes their static gain against the mid-rail AC gain in place of the transient's. It ranks the
points in ngspice on the transient resampled every 4 us, and prints the transient's own figure
as gain_dev_transient_db beside gain_dev_db. At tt this gives 0.77 dB at 0.688 V against the
transient's 1.09 dB (``signoff sim signoff/diverserailfilter.toml ac --corner tt``), and the four
operating points add about 30 s to a run. The static notch between the grid points reaches at
least 0.94 dB (0.690 V above), so the row misses at tt whichever way it is sampled. The points
next to a confirmed one keep their transient gain, which can sit up to about 0.03 dB short of
the static one at the notch's falling edge. (Operating points and transients in the table:
scratch decks built from the bench's own run at tt, not kept.)

Drawn core
----------

sqn, sqp and cmbias are drawn by one Magic script, and every whole-filter bench simulates
their extraction in gm_in, gm_fw and gm_fb. "Drawn core" explains the floorplan, the wells,
the common-centroid quads and the results of its sign-off configuration.

Common-mode feedback
--------------------

Each cmfb is an NMOS differential-difference pair that compares (sensep + sensen)/2 with vcmo,
a PMOS diode on the reference side, and PMOS copies that inject 1 uA into each node at balance
against a fixed 1 uA sink, which gives +-1 uA of range. The sinks are two units per node, and
each node's sinks and injectors are its own devices, so their noise is differential at the
node and reaches the input as the integrators' does; the sinks, their diode and the tails are
therefore 16 um long for a low gm at their current. The PMOS devices stay 2 um long, because
their gate capacitance on ctrl sets the loop's second pole. The sense gates are separate pins, tied
to their nodes in the filter, so that the cmfb bench can break the loop there and inject a
common-mode test signal. The grounded 0.4 pF per side sets the dominant pole whatever the
output load, so the output loop holds 73 deg at tt and 71 deg at ff_hot, the worse of no load and 1 pF
(cmfb bench, clean-clone run of .ci/run, extracted core with the CMFB as schematic).

Controller and switches
-----------------------

test_ctrl decodes a 16-bit key, 16'hA5C6, sent MSB first on rising sclk edges, with sdi
changing only while sclk is low. The frame ends with a stop, sdi rising while sclk is high, in
the 16th clock's high phase (the key's last bit is 0, so no extra edge is needed). test_en rises
at a stop that closes exactly 16 bits equal to the key; any other frame locks the decoder out
until rst_n goes low. rst_n is asynchronous, active low and pulled down on chip. In ngspice the
RTL runs in Icarus through d_cosim. Icarus can't be restarted within one ngspice process, so a
deck that includes the controller makes exactly one analysis. The ac and cmfb benches, which
need many analyses or a broken loop, use the filter core with test_en held low (the reset
state) instead.

The switches are lvt transmission gates, W = 1 um and L = 0.35 um, with their own inverter:
4.9 kohm at 0.9 V at tt and 10.1 kohm at ss_cold.

Overload
--------

The overload run (``make overload``) holds inp at 0 V and then at VDD for 100 us each, with a
20 kHz tone running from 120 us before the first overload, and compares the tone's gain after
each release with its gain before. On the extracted core at tt, ss_cold and ff_hot the supply
current peaks at 103 to 137 uA with inp at 0 V and 90 to 97 uA at VDD, no CMFB latches, both
common modes are back within 20 mV 2.1 to 6.6 us after release and end 2.2 to 4.6 mV from
vcmo, and the gain after either release is within 0.044 % of the gain before (the aim is 1 %).
