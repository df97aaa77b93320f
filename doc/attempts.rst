Attempts on missed rows
=======================

This note keeps every recorded attempt on a row of the specification that is still missed,
with the figure at each corner that was run and the run that gave it. A row stays in
``signoff/pending`` with its best figure until it is met. None of these rows has yet been
shown out of reach.

gain_flatness
-------------

The limit is 0.5 dB from the mid-rail gain over the whole input common-mode range. Every run
below is the ac bench (schematic); "not run" means the attempt was not run at that corner.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - 0
     - first cut (sign-off run of the first cut)
     - 0.38 dB
     - 6.69 dB
     - 1.61 dB
     - 0.54 dB
     - 0.63 dB
   * - 1 to 4
     - bias generator: vref_in midway between the edge replicas, steeper ramps, mended P
       output copy, trim at code 32, refits of the dead zones and lift, first-cut sqn and sqp
       ("Bias generator", section Gain flatness)
     - 0.362 dB (try 3)
     - 0.358 to 0.470 dB
     - 1.665 dB (try 4)
     - not run
     - not run
   * - 5
     - this round's sqn and sqp (own cascode bias, raised sensors), the bias generator of try 4,
       the trim search inside the bench (codes 17 to 33, none saturated)
     - not measured (the run passed the 30 minute limit)
     - 0.59 dB
     - 3.91 dB
     - 0.35 dB
     - 1.97 dB
   * - 5, extracted
     - the cells of attempt 5 drawn and extracted in all three transconductors; the gain is now
       measured at 10 kHz in one transient after the search (codes 9 to 30, none saturated);
       clean-clone run of .ci/run
     - 1.09 dB
     - 1.02 dB
     - 4.20 dB
     - 0.62 dB
     - 2.13 dB
   * - 5, extracted, static points
     - the same cells; the ac bench measures its four worst points again by an operating point
       and an AC analysis, because the transient lags at the edges of the notch (clean-clone run
       of .ci/run)
     - 0.77 dB
     - 0.51 dB
     - 4.20 dB
     - 0.34 dB
     - 2.06 dB
   * - 6, extracted
     - sqn's bias detector lets go at 0.2 to 3.2 nA instead of 3 to 166 nA (stronger MSW on its
       own diode MNK, two MSD in series); ``signoff sim signoff/diverserailfilter.toml ac
       --samples 0``, one corner a run
     - 0.40 dB
     - 0.51 dB
     - 0.59 dB
     - 0.24 dB
     - 0.64 dB
   * - 7, extracted
     - as 6, with sqp's bias detectors letting go at 5 to 10 nA instead of 30 to 50 nA at ff,
       70 C (MSU1 and MSU2 W 2 um, L 1 um) and cmbias's dead zones refitted on gm_r2r alone
       (N W 1.1 to 0.95 um, P units W 0.95 to 1 um); the P trim mirror of 85.5 and 84.5 units;
       ``signoff sim signoff/diverserailfilter.toml ac --samples 0 -j 5``
     - 0.27 dB
     - 0.47 dB
     - 0.52 dB
     - 0.34 dB
     - 0.37 dB
   * - 8, extracted
     - as 7, with sqn's sensors and copies degenerated (attempt 6 under
       test_mode_prediction_mismatch) and the detector's PMOS in a layout row of their own;
       ``signoff sim signoff/diverserailfilter.toml ac --samples 0 -j 5``
     - 0.28 dB
     - 0.46 dB
     - 0.53 dB
     - 0.36 dB
     - 0.37 dB

Attempts 6 and 7 follow from a DC sweep of the bias on the extracted sqn (a design-time
scratch deck, not kept): the old detector held k high and the cell off up to 166 nA at ff,
70 C, 25 nA at tt and 3 nA at ss, 0 C (see "sqn's off-state clamp held the N cell off up to
166 nA of bias"). The notch under vref_in is gone at every corner. What is left at ff_hot is
a bump of +0.52 dB at 0.90 V, where the N output reaches its limiter while the P output still
has a tail of 30 to 60 nA, and at ss_cold a dip of -0.48 dB at 0.73 V where the P tail has
ended before the N output reaches its limit. Operating points of gm_r2r alone at the two
corners (scratch deck, not kept) show the difference. At ff_hot the N output is at 801 nA
(96 % of full) and the P output at 38 nA at 0.895 V, the top of the bump. At ss_cold the P
output is down to 1 nA at 0.725 V with the N output at 722 nA (92 %), and the N cell, 30 mV
above its full-bias edge, reaches its full G only by 0.74 V, after its output has settled at
0.735 V. The P dead zone moves both the same way. The
fit on gm_r2r alone with the trim search (scratch copies of the gm bench's deck at each
corner with vref at the corner's vref_in, not kept) gave, for the worst deviation in dB:

============================== ======= ======= ======= ======= =======
dead zones, N / P width        tt      ss_cold ff_hot  sf      fs
============================== ======= ======= ======= ======= =======
1.1 / 0.95 um (before)         0.39    0.47    0.59    0.25    0.59
0.9 / 1.05 um                  0.30    0.59    0.45    0.36    0.34
0.9 / 1.02 um                  0.26    0.53    0.49    0.39    0.33
0.95 / 1.0 um, lift 0.6 um     0.27    0.43    0.52    0.37    0.37
0.9 / 1.15 um                  0.48    0.95    0.36    0.55    0.44
============================== ======= ======= ======= ======= =======

A wider lift (M19 W 0.53 to 0.6 um) changed no figure by more than 0.04 dB, so the lift stays at 0.53 um and the taken widths were run at 0.6 um only. No single P dead
zone width holds both ff_hot and ss_cold, because where the P tail ends against the N
limiter moves the other way between the two corners. The next attempt would make the P dead
zone's current follow the N limiter's over the corners. The row is not shown out of reach.

Analysis of attempts 0 to 5. At tt and sf the row is met or close, and at ss_cold the handover in the
gap works (the N share at VDD/2 is 100 %). At ff_hot and fs the gain falls by up to 3.9 dB
over 20 to 40 mV just under vref_in and then jumps back. gm_r2r alone shows the same thing as
a fall of gm to what the P cell alone gives, while cmbias's outputs are smooth there, so the
N cell gives no gm at a bias of a few tens of nA and then snaps on. With this round's sqn the
notch is deeper than with the first cut's. The next attempt is on sqn's behaviour at low bias
(its off-state clamp and the start of its loops), then a refit of cmbias's lift and dead zones
to the new cells.

With the core extracted the row is missed at every corner. At tt the curve is flat to within
0.06 dB away from the handover and drops to -1.09 dB in a 20 mV wide notch at 0.69 V, 60 mV
under vref_in, followed by a bump of +0.21 dB at 0.80 V. The notch is deeper at ff_hot and fs,
where the trim search sets codes 30, and shallower at sf and ss_cold, where it sets 9 to 13.
Operating points with an AC analysis at single common modes at tt show that the transient's
worst point (0.693 V) lags the static curve, which is back at -0.34 dB there, while the static
notch reaches -0.94 dB at 0.690 V ("Design notes", section on the ac bench). The row misses at
tt either way. Since then the bench measures its four worst points again statically, which
gives 0.77 dB at tt (transient alone 1.09 dB), in ``signoff sim signoff/diverserailfilter.toml
ac --corner tt``. In the clean-clone run that followed, the row is met at sf (0.34 dB) and
missed at the other four corners (table above).

gain_flatness_mismatch
----------------------

It cannot hold while the corners miss. The first cut gave 0.79 dB, worst of 10 samples, and
the extracted core gives 0.65 to 1.58 dB over its 10 samples at tt (clean-clone run of
.ci/run), and 0.50 to 1.41 dB once the bench measures its worst points statically.
With the bias detectors and dead zones of attempt 7 on gain_flatness, the 10 samples at tt
give 0.20 to 0.62 dB, three of them over 0.5 dB (``signoff sim signoff/diverserailfilter.toml
ac --corner tt -j 5``, extracted core). The trim search sets codes 0 to 30, and the worst sample
saturates at code 0 with an untrimmed ratio of 1.247. Over the samples the untrimmed ratio runs
from 1.015 to 1.247 (sigma 7.6 %) around a nominal of 1.065, so the untrimmed P plateau sits
about 6 % above the middle of the trim's range and a +3 sigma die runs out of codes. What is left in the worst samples is
the handover fit of cmbias, whose relative ramp position has a sigma of 3.49 mV against the
2 mV budget (pending item cmbias_ramp_offset).

thd_low_cm_mismatch
-------------------

Met by the first cut of this round's cells on the schematic (-42.54 dB worst of 5). With the
core extracted, one of the 5 samples at tt gives -37.49 dB and the others -40.88 dB to
-42.08 dB (clean-clone run of .ci/run).

Attempt 1 lowered the gm/I of sqn's sensors and copies, and is described under
test_mode_prediction_mismatch below (attempt 4 there), where it was run. The thd bench was not
run on it, at the nominal corner or over the 5 samples: with gm_fw's damping copies unmatched
the filter is not the one the row describes (see "Resized sqn sensors leave the damping copies
unmatched"), and with them matched the change broke test_mode_prediction at the nominal corner,
so it was not adopted. The row stays at -37.49 dB.

Attempt 2 degenerated the same devices (attempt 5 under test_mode_prediction_mismatch below).
On the schematic (in the configuration described there) its first state gave -43.36 dB at tt against -44.18 dB for main's cells, and
-41.78, -40.08, -40.76 and -40.05 dB in samples 1, 2, 4 and 5. Sample 3 gave no figure,
because the operating point of the thd bench's trim search did not converge (see "Poly
degeneration resistors stop the thd bench at its first operating point"), so the row is not
measured there. The drawn second state (twice the follower current, see there) gave
-42.41 dB at tt and -42.26, -41.86, -43.67, -44.14 and -44.98 dB over the 5 samples on the
extracted core, in ``signoff sim signoff/diverserailfilter.toml thd --corner tt --samples 5``,
which meets the row. thd_high_cm gave -55.57 dB at tt and -50.22 dB at worst over the samples.
The attempt was not adopted all the same, because it breaks test_mode_prediction on the
extracted core, and the row stays at -37.49 dB with main's cells.

Attempt 3 is the same degeneration with the sensor loop and the netlists mended (attempt 6
under test_mode_prediction_mismatch below), and it is adopted. On the extracted core
``signoff sim signoff/diverserailfilter.toml thd --corner tt -j 2`` gave -42.53 dB at tt and
-41.19, -42.00, -44.74, -42.21 and -40.34 dB over the 5 samples, so the row is met with
-40.34 dB (sample 5). thd_high_cm gave -55.56 dB at tt and -44.51 dB at worst over the
samples (sample 3). Every operating point of the run converged. The run was made at tt only.

Merged with the bias detector's own layout row (see "sqn's off-state clamp held the N cell off
up to 166 nA of bias"), the same bench gave -42.53 dB at tt and -47.97 dB to -39.72 dB over
the 5 samples, sample 5 the worst, so the row is missed again by 0.28 dB (``signoff sim
signoff/diverserailfilter.toml thd --corner tt -j 4``, extracted). thd_high_cm gave -45.49 dB at
worst. The nominal figure is the same to the last digit. Every device added to a netlist moves
the mismatch draw of the devices after it, so these 5 samples are other dies than those of
attempt 3, and the two sets can only be compared by their spread.

test_mode_prediction_mismatch
-----------------------------

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - tt nominal
     - worst of 5 samples at tt
   * - 0
     - first cut
     - 5.5 %
     - 10.83 %
   * - 1
     - sqn's sensors and copies 12 um by 2 um (for the rail ends)
     - 12.3 %
     - not run
   * - 2
     - sensors and copies 6 um by 1 um
     - 9.5 %
     - not run
   * - 3
     - as 2, with outcopy's MCPN back at 0.42 um
     - 6.04 %
     - 11.18 %
   * - 3, extracted
     - the same cells drawn and extracted (clean-clone run of .ci/run)
     - 7.0 %
     - 12.69 %
   * - 4, extracted
     - sqn's sensors and copies 3 um by 2 um, copy cascodes on their own bias vcq, follower
       current doubled; outcopy unchanged
     - 405.5 % (damping copies unmatched)
     - not run
   * - 4, extracted, outcopy matched
     - as 4, with outcopy's N sensor copies 3 um by 2 um too
     - 10.15 %
     - not run
   * - 3, schematic, no wire loads
     - main's cells in the configuration of attempt 5 (reference)
     - 5.857 %
     - 16.06 %
   * - 5, schematic, no wire loads
     - sqn's sensors and copies and outcopy's N copies degenerated by triode pfets of about
       21 kohm
     - 5.935 %
     - 14.14 %
   * - 5, schematic, second state
     - as 5, with twice the follower current and 6 um compensation
     - 6.431 %
     - not run
   * - 5, extracted, second state
     - the second state drawn and extracted
     - 9.029 %
     - 8.049 %
   * - 3, extracted, reference
     - main's cells with sqn's present bias detector (reference for attempt 6)
     - 7.06 %
     - not run
   * - 6, extracted
     - as 5 on main's present cells, with the degeneration pfets' diffusion squares matched to
       their extraction, two twenty-firsts of I_N in the followers and MK1 and MK2 at 4 um
     - 6.933 %
     - 8.205 %
   * - 6, extracted, merged
     - as 6, with the bias detector's PMOS in a layout row of their own (other dies, see below)
     - 6.882 %
     - 6.068 %

The delvto sensitivity of gm_r2r ("Square-law cells", section Mismatch) puts 4.2 % of the
4.4 % sigma of G per transconductor in sqn's sensors and their copies. The error of the
prediction goes as G_in / sqrt(G_fw G_fb), so the fix is to give the sensors and copies a
lower gm/I rather than more area.

Attempt 4 did that. The hand analysis goes as sigma(dI/I) = sigma(Vt) gm/I with sigma(Vt) =
10.89 mV um / sqrt(W L). The 6 um by 1 um sensor runs at 0.90 uA with a gm/I of 15.1 /V, which
gives 4.45 mV and 6.7 % per device. At 3 um by 2 um (the same 6 um2, W/L of 1.5) the gm/I
falls to 9.8 /V and the error to 4.4 % per device. Wider or longer devices cost more of the
sensor node's phase, so the area was kept. The lower W/L raises Vsd(sat) at the 2.8 uA peak
from 0.14 V to 0.26 V, which puts the copies at their knee once their cascodes take more Vsg,
so the four copy cascodes moved to their own bias vcq, 0.13 V under vcp (a 0.42 um by 10 um
diode MCQ on a sink MNCQ from nb, decoupled by MK5).

The first drawn state also made the followers MF1 and MF2 2 um long, to hold d1 and d2 up at
ff. It missed core_loop_stability on the extracted core (see "Low-gm/I sensors make the
extracted N cell ring"). The second state doubles the follower current (M13 and M14 2 um wide,
two twenty-firsts of I_N), widens the compensation MK1 and MK2 to 6 um and takes the followers
back to 1 um, because the larger follower current now holds d1 up by itself.

A design-time scratch deck (not kept; sqn alone at 0.8 uA, outputs held at 0.6 VDD, schematic)
gave these figures at an input common mode of VDD - 0.3 V, with ff_hot and ss_cold standing for
the process, supply and temperature of those corners:

.. list-table:: sqn with its old and new sensors (scratch deck, schematic)
   :header-rows: 1

   * - figure
     - 6 um by 1 um
     - first state
     - second state
   * - sigma of G from the sensors and copies (one sigma of threshold on each, root sum of
       squares over the six), tt
     - 4.80 %
     - 2.53 %
     - 2.47 %
   * - G, tt
     - 13.22 uS
     - 14.03 uS
     - 13.98 uS
   * - deviation at 0.2 V differential, tt / ff_hot
     - -1.88 / -2.83 %
     - -0.77 / -1.34 %
     - -1.00 / -1.76 %
   * - phase lag at 250 kHz, tt
     - 2.72 deg
     - 3.39 deg
     - 3.44 deg
   * - sensor Vsd against Vsd(sat) at the 2.8 uA peak, tt
     - 0.38 / 0.14 V
     - 0.33 / 0.26 V
     - 0.34 / 0.26 V
   * - G at VDD against VDD - 0.3 V, tt / ff_hot
     - -1.2 / -1.6 %
     - -0.6 / -2.1 %
     - -0.6 / -2.7 %
   * - M1 margin Vt - Vgd at a VDD input, tt / ff_hot / ss_cold
     - 62 / 76 / 120 mV
     - 114 / 44 / 167 mV
     - 106 / 34 / 169 mV
   * - input noise 100 Hz to 1 MHz, ff_hot
     - 114.3 uVrms
     - 108.7 uVrms
     - 110.6 uVrms

These runs were made on the extracted core. The column before holds the figures of the core's
sign-off run ("Drawn core", sections Results and Loop stability) and, for the testmode bench,
of the clean-clone run of .ci/run.

.. list-table:: Attempt 4, extracted core
   :header-rows: 1

   * - run
     - before
     - first state
     - second state
   * - core_loop_stability, tt / ss_cold / ff_hot
       (``signoff run -j 1 signoff/diverserailfilter_core.toml``)
     - 19.29 / 17.11 / 13.70 %
     - 35.83 / 32.02 / 33.83 %
     - 12.64 / 12.28 / 13.19 %
   * - DRC, LVS, extraction (same run)
     - pass
     - pass
     - pass, sqn 20589 um2 against 14289 um2
   * - gm_mid_us and gm_dev_pct (stretch) at tt
       (``signoff sim signoff/diverserailfilter.toml gm --corner tt --samples 0``)
     - 12.95 uS
     - 13.74 uS, 7.99 %
     - 13.62 uS, 8.27 %
   * - fc_error_pct at tt
       (``signoff sim signoff/diverserailfilter.toml testmode --corner tt --samples 0``)
     - 7.0 %
     - 406.6 %
     - 405.5 %

The second state meets core_loop_stability at every corner, with more margin than before. It
still breaks test_mode_prediction, a row that is met today, because outcopy's copies of gm_fw's
sensors are still 6 um by 1 um and now carry about 3.7 times the sensor's current, which
quadruples the filter's damping (see "Resized sqn sensors leave the damping copies
unmatched"). The thd bench (nominal and 5 samples), the testmode bench over 5 samples, the ac
bench and the noise bench at ff_hot were not run, because their filter holds the unmatched
damping copies.

With outcopy's four N sensor copies at 3 um by 2 um as well (its cascode bias vcpn
unchanged), the testmode bench at tt gave 10.15 % (264.1 kHz predicted, 293.9 kHz simulated)
against 7.0 % before, in ``signoff sim signoff/diverserailfilter.toml testmode --corner tt
--samples 0``. G at mid-rail rose 5 % (13.69 uS in test mode) but the simulated cutoff rose 9 %,
which fits the sensors' larger phase lag at 250 kHz (3.44 against 2.72 degrees in the scratch
deck). The attempt breaks test_mode_prediction at the nominal corner, so it was not adopted,
and sqn and outcopy stay as they were; the samples were not run. A lower gm/I from degeneration
rather than from a longer channel would leave the sensor node's capacitance where it is, and
has not been tried.

Attempt 5 lowered the effective gm/I of the sensors and copies by source degeneration, which
leaves their gate area, and so the sensor node's capacitance, as it is. A resistor R in each
source gives gm_eff = gm / (1 + gm R), so a threshold error moves a device's current by
sigma(Vt) gm_eff / I. What G sees is the small-signal ratio of copy to sensor, which the
degeneration linearizes as well, so the share of sigma(G) falls by about (1 + gm R)^2. With gm
of 13.6 uS at 0.9 uA, 21 kohm gives gm R = 0.29, and the share should fall to about 0.6 of its
value. The cost is I R of Vsd at the peak current, 59 mV at 2.8 uA, which comes out of the
copies' Vsd (0.27 V at the peak at tt, against a Vdsat of about 0.14 V). Each sensor and copy
in sqn and each of outcopy's four N copies got the same degeneration, so the copy ratios stay
at one.

A design-time scratch deck (not kept; sqn alone at 0.8 uA, outputs held at 0.6 VDD, input
common mode VDD - 0.3 V, schematic) moved each of the six devices by a gate source of one
sigma (4.45 mV) and summed the changes of G as a root sum of squares. It swept the
degeneration first as res_high_po and then as a triode pfet_01v8 with its gate on vss:

.. list-table:: sqn with degenerated sensors and copies (scratch deck, schematic)
   :header-rows: 1

   * - figure
     - main's sqn
     - res_high_po 0.35 um by 20 um
     - pfet 1 um by 1.2 um
   * - degeneration at 0.9 uA, tt / ss_cold / ff_hot
     - none
     - 20.9 / 22.7 / 18.8 kohm
     - 21.2 / 24.2 / 19.7 kohm
   * - sigma of G from the sensors and copies, tt / ss_cold / ff_hot
     - 4.79 / 5.25 / 4.19 %
     - 2.61 / 2.61 / 2.49 %
     - 2.54 / 2.43 / 2.42 %
   * - deviation at 0.2 V differential, tt / ss_cold / ff_hot
     - -1.89 / -1.94 / -2.33 %
     - -2.07 / -2.46 / -2.02 %
     - -2.04 / -2.52 / -1.99 %
   * - phase lag at 250 kHz, tt
     - 2.72 deg
     - 2.80 deg
     - 2.80 deg
   * - M1 margin Vt - Vgd at a VDD input, tt / ss_cold / ff_hot
     - 62 / 137 / 67 mV
     - 59 / 136 / 49 mV
     - 59 / 136 / 49 mV
   * - sensor Vsd over Vdsat at 0.2 V differential, tt / ss_cold / ff_hot
     - 0.25 / 0.23 / 0.14 V
     - 0.19 / 0.16 / 0.14 V
     - 0.19 / 0.15 / 0.14 V

At ff_hot the sensor's Vsd stays at 0.315 V and its drain falls by I R instead, which takes
M1's margin at a VDD input from 67 mV to 49 mV. Twice the degeneration (a res_high_po 40 um long,
41 kohm) takes sigma to 1.67 % at tt but the deviation to -3.29 % at tt and -5.03 % at
ss_cold, because the copies reach their knee at the peak current (copy Vsd 0.16 V at 2.8 uA),
so we stayed at about 21 kohm. The triode pfet's own threshold error (5.3 mV over about
1.2 V of overdrive) moves R by 0.45 %, which is 0.1 % of the current. Its resistance spreads
over the corners as much as the poly's does.

The filter benches ran on a copy of signoff/diverserailfilter.toml without the ``[[cell]]``
layout keys, which simulates sqn, sqp and cmbias from their xschem netlists without wire
loads, for example ``signoff sim CONFIG testmode --corner tt --samples 5``. Main's cells ran in
the same configuration as the reference. The degeneration devices draw mismatch of their own,
and every device netlisted after them then gets another draw, so the samples of two designs
are not the same draws and only their spread compares.

.. list-table:: Attempt 5 on the filter benches (schematic, no wire loads on sqn, sqp and cmbias)
   :header-rows: 1

   * - bench
     - main's cells
     - res_high_po
     - triode pfet
   * - testmode at tt, fc_error_pct
     - 5.857 %
     - 5.884 %
     - 5.935 %
   * - testmode, 5 samples at tt
     - 16.06, 14.88, 1.00, 10.34, 4.86 %
     - 7.38, 7.07, 7.51, 13.62, 0.003 %
     - 10.86, 10.20, 5.21, 14.14, 4.84 %
   * - sigma over the 5 samples of fc_error_pct / gm_test_mid_us
     - 6.45 % / 1.25 uS
     - 4.83 % / 0.89 uS
     - 3.97 % / 0.82 uS
   * - loops at tt, overshoot_pct
     - 7.48 %
     - 7.48 %
     - 7.48 %
   * - noise at ff_hot, in_noise_uvrms
     - 288.69 uVrms
     - 285.49 uVrms
     - 283.99 uVrms
   * - thd at tt, thd_low_db / thd_high_db
     - -44.18 / -55.73 dB
     - no figure
     - -43.36 / -54.77 dB
   * - thd, 5 samples at tt, thd_low_db
     - not run
     - not run
     - -41.78, -40.08, no figure, -40.76, -40.05 dB

The res_high_po state gave no thd figure because the bench's first operating point did not
converge (see "Poly degeneration resistors stop the thd bench at its first operating point"),
so the degeneration moved to triode pfets, which the MOS-only device table of layout/core.tcl
also draws. On the schematic the sigma of the prediction error fell from 6.45 % to 3.97 %
and its nominal stayed within 0.1 point, but the worst sample stayed over the limit.

The triode state was drawn (a row of the six pfets above the cascodes) and missed
core_loop_stability at tt and ss_cold (see "Degenerated sensors slow the extracted sensor
loop"). The second state doubles the follower current and widens MK1 and MK2 to 6 um, as in
attempt 4, and ``signoff run -j 1 signoff/diverserailfilter_core.toml`` then ends SIGNOFF PASS
with core_loop_stability of 12.47 % at tt, 12.28 % at ss_cold and 13.19 % at ff_hot and sqn at
20474 um2 (14289 um2 before). On the extracted core, ``signoff sim
signoff/diverserailfilter.toml testmode --corner tt --samples 0`` gave 9.029 % (255.1 kHz
predicted, 280.4 kHz simulated) against 7.0 % before, and the noise bench at ff_hot gave
285.05 uVrms. The second state on the schematic gives 6.431 % (260.7 kHz predicted,
278.6 kHz simulated), so the larger follower current accounts for half a point and the drawn
cell for the rest (2.6 points, where main's cells lose 1.1 when drawn) (see "Degenerated sensors move the extracted cutoff from its prediction").
The attempt breaks test_mode_prediction at the nominal corner, so it was not adopted, and sqn
and outcopy stay as they were. The drawn second state is not kept in the repository; the sizes
above describe it.

The samples ran on the extracted second state all the same, to see what the degeneration does
to the spread once drawn. ``signoff sim signoff/diverserailfilter.toml testmode --corner tt
--samples 5`` gave 4.34, 6.47, 8.05, 4.40 and 4.09 % (sigma 1.73 %, gm_test_mid_us sigma
0.60 uS), against 2.93 to 12.69 % for main's drawn cells. Every sample lies under the nominal
9.03 %, so the worst sample misses by 0.05 point only. The degeneration does what the hand
analysis said on the drawn cells too, and what stops it is the nominal prediction. The
testmode and thd benches ran at tt only, on the schematic and on the extracted core, and
were not run at ss_cold, ff_hot, sf or fs, so the plain rows test_mode_prediction and
thd_low_cm were not checked at those corners.

Attempt 6 took the degeneration of attempt 5 onto main's present cells (sqn's reworked bias
detector, sqp's MSU1 and MSU2, the refitted cmbias) and looked for the 2.6 points that the
drawn second state had lost. Most of them were not in the drawn cell at all. The testmode
bench simulates outcopy from its schematic, where the degeneration pfets carried nrd and nrs
of 0.29 / W like every other device, while the extraction of sqn gives them the kit's default
of 0.14 / W. At about 1850 ohm per square on a 1 um pfet that made outcopy's degeneration
2.6 % stronger than sqn's, so gm_fw's damping copies fell 0.6 % short of its sensors and Q
rose (see "Schematic diffusion squares left outcopy's damping copies short"). The
ten degeneration pfets now carry 0.14 / W in the schematics.

The loop was then held in two ways. Runs on the extracted core at tt, ``signoff sim
signoff/diverserailfilter_core.toml loops --corner tt`` for the overshoot and ``signoff sim
signoff/diverserailfilter.toml testmode --corner tt --samples 0`` for the prediction (sqn, sqp
and cmbias extracted, outcopy from its schematic):

.. list-table:: Attempt 6, extracted core at tt
   :header-rows: 1

   * - state
     - core_loop_stability
     - fc_error_pct
   * - main's cells
     - not run
     - 7.06 % (252.9 kHz predicted, 272.1 kHz simulated)
   * - degenerated, follower current a twenty-first of I_N, MK 4 um, old squares
     - 23.64 % (attempt 5)
     - 8.501 %
   * - as above, MK 6 um
     - 15.75 % (ss_cold 14.82 %, ff_hot 11.46 %)
     - 9.418 %
   * - as above, degeneration pfets 0.6 um long
     - not run
     - 9.497 %
   * - MK 6 um, squares matched
     - 15.75 %
     - 8.345 %
   * - MK 5.5 um, squares matched
     - 17.89 %
     - not run
   * - MK 5 um, squares matched
     - 20.11 %
     - not run
   * - MK 4 um, two twenty-firsts of I_N, squares matched (adopted)
     - 14.31 % (ss_cold 12.45 %)
     - 6.933 % (257.0 kHz predicted, 276.1 kHz simulated)

A wider MK1 and MK2 holds the loop alone, but it raises the simulated cutoff by about 0.45
point of prediction per micron, most likely through a slower level-shifter loop and more lag
of G at 250 kHz (we did not measure the lag), and at 5 um the loop is already back at
the limit (see "Wider loop compensation in sqn moves the cutoff from its prediction"). The
larger follower current speeds the sensor loop instead, and on the extracted core it lowers
the prediction error where the schematic of attempt 5 had it raise it. With it the nominal
prediction is 6.933 %, under main's 7.06 %.

Over 5 samples at tt (``signoff sim signoff/diverserailfilter.toml testmode --corner tt -j
2``) the extracted core gave 4.084, 8.205, 1.250, 3.699 and 7.287 % (sigma 2.83 %,
gm_test_mid_us from 12.94 to 13.64 uS, sigma 0.30 uS), against 2.93 to 12.69 % for main's
drawn cells. Sample 2 misses the row by 0.2 point, so test_mode_prediction_mismatch stays open
with 8.205 %.

At the other corners only the nominal runs were made: ``signoff sim
signoff/diverserailfilter.toml testmode --corner sf --samples 0`` gave 7.545 % (253.6 kHz
predicted, 274.3 kHz simulated) at sf, the nearest corner before at 7.95 %, and ``noise
--corner ff_hot --samples 0`` gave 283.68 uVrms of input noise. ``signoff run -j 2
signoff/diverserailfilter_core.toml`` ended SIGNOFF PASS, with core_loop_stability of 14.31 %
at tt, 12.45 % at ss_cold and 14.09 % at ff_hot and sqn at 21229 um2 (14876 um2 for main's sqn,
from the same extraction flow). The state with single follower sinks and MK at 6 um extracted
at 16524 um2, so most of the growth comes from the follower sinks, now drawn as two 1 um parts
each in the sink row. The testmode bench was not run at ss_cold, ff_hot or fs, the thd bench
only at tt, and the ac, cmfb, startup and idd benches not at all on this state.

Merged with the bias detector's own layout row, where sqn extracts at 22403 um2, the same
benches gave 6.882 % at tt and 7.485 % at sf, and over 5 samples at tt 0.35 to 6.07 %
(``signoff sim signoff/diverserailfilter.toml testmode --corner tt -j 3``, extracted), which
meets the row. These are other dies than the 5 above, because every added device moves the
mismatch draw of the devices netlisted after it. The loops bench gave 14.4 % at tt.

input_noise_over_cm
-------------------

The limit is 300 uVrms of input-referred noise (inoise_total, 100 Hz to 1 MHz) at every input
common mode from 0 V to VDD. The noise bench finds the trim code first and then runs one
.noise analysis at each of 13 (15 at 1.89 V) evenly spaced common modes. At mid-rail only the N
cell of gm_in carries the input, and the figure is that of input_noise. Below the handover the
P cell carries it, and at tt the noise is 74 uVrms higher there.

Attempts 1 and 2 were run on scratch copies of the extracted netlists in which sqp's devices
were edited by hand (the parasitics stay those of the drawn cell), at code 32 and at the
common modes listed. Attempt 3 was drawn, passed DRC and LVS, and was run through the benches
on its extraction.

.. list-table::
   :header-rows: 1

   * - attempt
     - change in sqp
     - tt
     - ss_cold
     - ff_hot
     - fs
   * - 0
     - the cells as shipped, with C1 and C2 then of 2 x 37 x 37 um and 2 x 52 x 52 um (noise
       bench in a clean-clone run of .ci/run)
     - 349.3 uVrms (code 24)
     - 393.4 uVrms (code 15)
     - 371.9 uVrms (code 34)
     - 363.7 uVrms (code 33)
   * - 1
     - 50 kohm (an ideal resistor) in the source of each sensor and copy, MC 1 um wide for
       70 mV more on d1; 0, 0.3, 0.6 and 0.75 V
     - 276.3 to 281.8 uVrms
     - 273.1 uVrms, but 478.8 uVrms at 0.6 V
     - 310.9 to 315.2 uVrms
     - 291.5 to 308.5 uVrms
   * - 2
     - the same with triode nfets (W 1 um, L 12 um, gate on vdd), and the level-shifter
       sinks M5 and M6 with MB, MBP and MBC at L 16 um, MCL 1 um wide; 0, 0.3 and 0.75 V
     - 273.4 to 274.4 uVrms
     - not run
     - 301.1 to 305.4 uVrms
     - 282.8 to 299.9 uVrms
   * - 3
     - triode nfets of L 16 um, MC and MCL 0.7 um wide, sinks as in 2; drawn and extracted
     - not run
     - 295.3 uVrms from 0 V to 0.29 V (code 10, run stopped there)
     - 302.2 uVrms at 0 V, 296.4 to 297.6 uVrms from 0.14 to 0.68 V (code 30)
     - not run

With C1 and C2 11 % larger, for the cutoff's window, and the CMFBs' sinks longer, the circuit
of that time gave 352.8, 405.3, 375.1, 362.2 and 367.1 uVrms at tt, ss_cold, ff_hot, sf and fs
(clean-clone run of .ci/run); attempts 1 to 3 were not run again.

Attempts 4 to 6 and the G/4 run below were made on top of attempt 5, a damping of G/2, which
lowers the noise of the other blocks; it was not adopted (see input_noise_ss_hot below), so
none of them is in the shipped circuit. The figures are the noise bench's worst over the common
mode (mid-rail in parentheses), from ``signoff sim signoff/diverserailfilter.toml noise --corner X --samples 0`` on the extracted
core, except where a scratch copy is named. "ss hot" is ss, 70 C, 1.71 V with high R and C.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
     - ss hot
   * - 5
     - outcopy's copies at half width, so the damping is G/2, with C1 2 x 28.9 x 28.9 um and C2
       2 x 74 x 74 um for the same Q and cutoff
     - 301.9 (213.5)
     - 305.8 (215.1)
     - 327.2 (224.3)
     - 306.4 (221.1)
     - 313.9 (209.2)
     - 370.3 (283.6)
   * - 4
     - on 5, sqp's sensors, copies and PMOS output mirrors at four times the area and the same
       W/L (scratch copy of the bench with the extracted sqp edited by hand; the runs were
       stopped after 0.75 V at tt, 1.43 V at ss_cold and 1.22 V at ff_hot)
     - 279.9
     - 312.5
     - 304.1
     - not run
     - not run
     - 354.5 at 0.57 V only
   * - 6
     - on 5, sqp's front end (quad, level-shifter sinks and folds, shunt and fold sources, loop
       compensation, sensors, followers, sensor bias) at twice the width and current, the
       copies unchanged, so G_P stays; drawn, DRC and LVS clean
     - not run
     - 273.8 (215.6)
     - 284.6 (224.7)
     - not run
     - not run
     - 332.2 (284.2)
   * - 7
     - the damping of G/2 with sqn's sensors and copies at 12 um by 2 um (input_noise_ss_hot,
       attempt 6); sqp as shipped; drawn, DRC and LVS clean
     - 292.9 (204.2)
     - 317.9 (204.2)
     - 317.7 (216.6)
     - 299.7 (212.3)
     - 305.2 (199.4)
     - 358.8 (269.2)

Attempt 7 meets the row at sf only, and breaks gain_flatness (input_noise_ss_hot, attempt 6).
Attempt 5 works on the noise that the integrators add, which the N path's row shares (see
input_noise_ss_hot below). Attempt 4 lowers the sensors' flicker noise but slows the P cell
at part bias: the handover point at ss_cold (0.71 V) rose from 287.9 to 312.5 uVrms.

Attempt 6 halves the front end's share of sqp's noise, which the sensors (about half of it),
the level-shifter sinks and the quad make up, for 9.4 uA more at ff_hot and 0 V (scratch
operating point). Its first drawn state split the quad into two parts of 1.05 um, which falls
in another of the kit's width bins than the 0.525 um parts of the shipped quad: the untrimmed
G_P/G_N rose by 3 % at ff_hot and gain_flatness went from 0.528 to 0.553 dB there. Drawn
with four parts of 0.525 um per device (twice the others' parts), the trim codes and
gain_flatness came back (ff_hot code 34 and 0.5288 dB, ss_cold code 15 and 0.4553 dB, ac
bench). The cell adds devices, and every device added moves the mismatch draw of the devices
after it, so its samples are other dies than the shipped design's. On those dies
thd_low_cm_mismatch read -36.63 dB (2 of 5 samples over the limit), where attempt 5 alone reads
-39.79 dB and the shipped circuit -39.73 dB. A run over more samples, which would tell a worse
cell from other dies, was not made, and attempt 5 under it was not adopted either. The state is
not kept in the repository; the sizes above describe it.

With attempt 6, a damping of G/4 (outcopy's copies at a quarter, C1 2 x 19.6 x 19.6 um and C2
2 x 104.7 x 104.7 um, scratch) gave 275.3 uVrms at ss hot and 0.57 V, against 323.0 uVrms with
G/2 in the same scratch deck. It was not taken further: node 1 would swing 5.7 times the
output near the cutoff, and quarter-width copies spread G_d, and with it Q, over mismatch.

Attempt 3 was not adopted. Its thd bench at ff_hot gave -24.37 dB for thd_low_cm, against
-41.38 dB for the shipped cells, and the cells bench at ff_hot (schematic) gave sqp a deviation
from linear of -10.4 % at 0.2 V differential (+1.27 % before) and M1 and M3 margins of -23 and
-31.5 mV at a 0 V input. The ac bench was started at fs and stopped before its result.

The attempts show where the noise comes from and why it is hard to move. At tt and 0.3 V the
noise analysis puts 238 uVrms of the 338 uVrms on sqp of gm_in. Of sqp's share, 47 % comes
from the sensors MS1 and MS2, 24 % from the four copies and 18 % from the level-shifter sinks
M5 and M6, and about 55 % of the sensors' and copies' part is flicker noise. The sensors and
copies run in weak inversion at 2.1 uA, where their gm is 41 uS, three times the cell's G, so
each of them is as noisy as a whole input pair. Their noise falls only with a lower gm for the
same current, that is with degeneration or a stronger inversion, and both need drain voltage.
At a 0 V input the P input pair's drains can sit no higher than the pair's threshold, about
0.25 V at ff, 70 C, and the sensors and sinks below them already use most of it. A
degeneration that takes the noise under the limit (attempt 3) drops 130 mV at the standing
current and twice that at the peak current of a 400 mVpp input, which drives the sensors and
then the input pair out of saturation. The next attempt should leave the drains where they
are and lower the current of the sensors and copies (the sensor bias M13 and M14 and the
sensors' share of the level-shifter current), with larger sensors and copies for their
flicker noise.

At ss, 70 C and 1.71 V the limit was also missed at mid-rail, where sqp carries nothing. That
miss has its own row and attempts, under input_noise_ss_hot below, where attempt 5 meets it but
was not adopted.

input_noise_ss_hot
------------------

The limit is the same 300 uVrms, here at mid-rail at ss, 70 C and 1.71 V with high R and C,
where gm_in's N cell alone carries the input and the cutoff is the lowest of the ranges. Every
run of attempts 0 to 4 is a scratch copy of the noise bench's deck on the extracted core with
C1 and C2 as they were then (2 x 39 x 39 um and 2 x 54.8 x 54.8 um), at code 32 and mid-rail
only, with the devices or top-level sizes edited by hand; it also took the operating point's
supply current and the cutoff. The scratch deck reads 413.7 uVrms where ``signoff sim`` of the
same point reads 410.3 uVrms, so those attempts are compared with the first row. Attempt 5
was run on the benches themselves.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - input noise
     - cutoff (1 pF per side)
     - supply current at this corner
   * - 0
     - the shipped circuit
     - 413.7 uVrms
     - 189.9 kHz
     - 50.8 uA
   * - 1
     - the CMFBs' mirrors longer for a lower gm at the same current: the ib sinks at L 16 um
       (from 4 um), the ctrl sources and their diode at L 8 um (from 2 um)
     - 396.0 uVrms
     - 190.2 kHz
     - 50.7 uA
   * - 2
     - every transconductor's bias 1.5 uA (pbias copies 3 um wide), with C1 and C2 at 2 x 42.5
       x 42.5 um and 2 x 59.7 x 59.7 um to bring the cutoff back
     - 412.7 uVrms (369.9 uVrms at 225.3 kHz before the larger C1 and C2)
     - 189.4 kHz
     - 66.5 uA
   * - 3
     - sqn's level-shifter sinks M11 and M12 at twice the width (50 nA) for a lower noise
       voltage on g9 and g10, M5 and M6 4.86 um wide for the same current into d3 and d4
     - 491.6 uVrms
     - 181.0 kHz
     - 48.6 uA
   * - 4
     - attempt 1 without the longer PMOS: the CMFBs' ib sinks, their diode and the tails at
       L 16 um, the PMOS at 2 um
     - 398.7 uVrms
     - 190.0 kHz
     - 50.7 uA
   * - 5
     - on 4, outcopy's copies at half width, so the damping is G/2, with C1 2 x 28.9 x 28.9 um
       and C2 2 x 74 x 74 um for the same Q and cutoff
     - 283.6 uVrms (noise bench, ``signoff sim``)
     - 194.4 kHz (cutoff bench)
     - 49.2 uA
   * - 6
     - 5 with sqn's sensors and copies 12 um by 2 um, outcopy's N copies 6 um by 2 um, sqn's MB
       8 um by 16 um, the top level's pbias copies 4 um by 8 um, M13 and M14 4 um and MK1 and MK2
       6 um wide, C1 2 x 27.1 x 27.1 um and C2 2 x 80.69 x 80.69 um, the prediction's damping
       0.468; drawn, DRC and LVS clean
     - 269.2 uVrms (noise bench, ``signoff sim``)
     - 188.5 kHz (cutoff bench)
     - not run

Attempt 5 meets the row, but it was not adopted. The noise that gm_fw and the output CMFB
inject at node 2 reaches the input through (s C1 + G_d) / G^2, which is up to 1 MHz mostly
s C1. With G_d at G/2, C1 can be half of what it was in total, for the same Q, and C2 twice,
for the same cutoff, so both terms halve and that noise counts a quarter in power. The node-1
swing near the cutoff rises from 1.4 to 2.6 times the output. With attempt 5 the noise bench
gave 209 to 224 uVrms at mid-rail at the locked corners, the cutoff bench 314.4 kHz (322.9 kHz
unloaded) at ff, 0 C, 1.89 V, the cmfb bench 76.5 / 73.2 deg at tt and 74.6 / 70.9 deg at
ff_hot, and thd_low_cm_mismatch read -39.79 dB over its 5 samples at tt.

The testmode bench's prediction models Q from C1 and C2 alone, so it needs the damping ratio.
With 0.5 it sat 5.0 % high at tt. The output conductances on node 1 add to the damping and the
integrators' excess phase takes some back, and 0.53, fitted to the tt response of the extracted
filter, centres it: 0.26 % at tt and 0.30 to 2.82 % at the other four corners. Over the 5
samples at tt it read 3.83, 7.04, 13.58, 3.86 and 1.71 % (19.6 % for sample 3 with 0.5). On sample 3 the simulated cutoff is 222.9 kHz, 10 % under
nominal, while its test G is 2 % over nominal, so G_in there is about 12 % off the integrators'
sqrt(G_fw G_fb). The shipped circuit's cutoff on the same die is 222.5 kHz, but its prediction
sits about 6 % low at tt (6.05 % in the clean-clone run of .ci/run), which brings that die to
6.98 %. test_mode_prediction_mismatch is met today through that offset, and a centred
prediction needs the spread of G_in against gm_fw's and gm_fb's G lowered first (see "What the
prediction's spread is made of" below). Attempt 5 is not kept in the repository: outcopy's N
copies MNP and MNQ 3 um by 1 um with cascodes 12 um wide, its N mirrors MND and MNN 0.5 um and
their cascodes 1 um wide, its P copies 4 um with cascodes 8 um, its P mirrors and their cascodes
2 um, and its degeneration pfets 2.4 um long, with C1 and C2 as in the table.

Each N copy of attempt 5 was also tried as two devices of the sensor's size in series, for
twice the area against mismatch. The pair gives less than half of the sensor's current, so the
damping fell: the filter peaked by 0.57 dB at tt (scratch deck) and the unloaded cutoff at
ff, 0 C, 1.89 V rose to 380.9 kHz (cutoff bench), and that state was dropped.

Attempt 4 is adopted. With the longer PMOS of attempt 1 the cmfb bench gave phase margins of 37
to 42 deg for the node-1 loop and 32 to 38 deg for the output loop at the five corners
(schematic cmfb, extracted core), against at least 50 deg, because the PMOS gates on ctrl set
the loop's second pole. Attempt 4 leaves them at 75 to 79 and 71 to 75 deg. In the noise
bench's own mid-rail point at this corner (``signoff sim`` on the extracted core) it takes the
figure from 410.3 to 395.4 uVrms, which left the row open. Attempt 2 shows that more bias buys no noise at the same cutoff: G rises by 19 %,
but the devices in weak inversion that carry most of the noise (sensors, copies, mirrors) raise
their gm with the current as fast, and C1 and C2 must grow with G, which raises the weight of
gm_fw's noise again. It would also take the supply current at tt to about 80 uA. Attempt 3 moves
the cell's operating point: the cutoff falls and the noise rises.

The contributions at this point (the same scratch deck with the noise of every device,
attempt 0, input-referred) are gm_fw 320.9 uVrms, gm_in 141.8 uVrms, gm_fb 141.6 uVrms, the
output CMFB 141.5 uVrms, the node-1 CMFB 66.7 uVrms and outcopy 55.3 uVrms; every P cell gives
under 1 uVrms. gm_fw's noise leads because it is injected at node 2 and reaches the input
weighted by f C1 / G, up to 1 MHz against a cutoff of 190 kHz. In gm_fw's N cell the input quad
gives 39 % of the power, the output mirrors 12 %, the level-shifter sinks M11 and M12 11 %,
M5 and M6 9 %, the sensors 8 % and their degeneration 6 %. Without any of the cells' devices
outside the quads the figure would still have been about 290 uVrms. This is why attempt 5 lowers
the weight with which gm_fw's noise reaches the input, rather than that noise itself.


What the prediction's spread is made of
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Attempt 5 waits on test_mode_prediction_mismatch, so the spread of the prediction error was
taken apart. Every run here is a scratch copy (not kept) of the testmode bench's own two decks
at tt, with signoff's mismatch switch and ``.option seed`` set to 1 to 19; signoff's five
samples are seeds 1 to 5, and the copies give the same figures as the bench on them (sample 3:
13.61 uS, 238.1 kHz predicted, 222.5 kHz simulated). On the shipped circuit (extracted core)
the error, signed as predicted over simulated less one, reads over the 19 draws:

.. list-table:: Shipped prediction over 19 mismatch draws at tt (extracted core)
   :header-rows: 1

   * - draws
     - signed error
   * - nominal
     - -6.05 %
   * - seeds 1 to 5 (signoff's samples)
     - -1.61, +0.56, +6.97, -3.09, -3.66 %
   * - seeds 6 to 12
     - -6.85, -9.74, -6.35, -5.62, -7.33, -4.78, -10.69 %
   * - seeds 13 to 19
     - -7.93, -9.39, -6.22, -3.56, -10.29, -13.55, -6.28 %

The mean is -5.76 % and the sigma 4.60 %. Five of the 19 draws (seeds 7, 12, 14, 17 and 18)
miss 8 %, none of them among signoff's five, so test_mode_prediction_mismatch is met on its
samples only because its seeds fall where the offset helps. A prediction centred on the mean
would miss on seed 3 alone (12.7 % from the mean). Neither meets the row over the population
until the sigma is under about 3 %.

The same decks, with the complex voltages of the input, node 1 and node 2 written out, give
each transconductor's G on each draw: node 2's equation gives G_fw from s C2 V2 / V1, and node
1's, fitted from 2 kHz to 400 kHz, gives G_in, G_fb and the damping G_d, with C1 and C2 from the
MIM currents of the same run. A gate source of one Pelgrom sigma on one device of gm_fb (xmpfb)
moves only G_fb in that fit, by -1.2 %. Over the 19 draws the simulated cutoff over G_in has a
sigma of 4.73 %, made of G_in / sqrt(G_fw G_fb) (3.33 %) and G_d / G_fw (2.50 %), which sets
Q. On sample 3, G_fb is 7.5 % under nominal and G_in 1.8 % over.

Each transconductor's G has a sigma of 2.82 % on the schematic, 73 % of its variance from
sqn's sensors and copies ("Square-law cells", section "Degenerated sensors", for the
sensitivity of each device). The top level's bias copies xmpin, xmpfw and xmpfb (2 um by 4 um)
add 1.2 % each (gate source on the filter deck above). In outcopy, each N copy moves G_d by 0.7
% and its N mirror by 0.05 %.

Three scratch states on the schematic (``signoff sim`` of the testmode bench at tt for the
nominal, a configuration without the cells' layout keys, and the AC decks over seeds 1 to 19
for the spread; the schematic's draws are other dies than the extracted core's) show what
larger sensors buy:

.. list-table:: Spread of the prediction with larger sensors (tt, schematic, 19 draws)
   :header-rows: 1

   * - state
     - sigma of cutoff over G_in
     - G_in / sqrt(G_fw G_fb)
     - G_d / G_fw
     - fc_error_pct, nominal
   * - the shipped cells
     - 4.90 %
     - 3.31 %
     - 2.15 %
     - 4.791 %
   * - sqn's sensors and copies and outcopy's N copies 12 um by 2 um (four times the area, the
       same W/L)
     - 3.47 %
     - 2.46 %
     - 1.32 %
     - 9.985 %
   * - as above, with sqn's MB 8 um by 16 um and the top level's pbias mirrors 4 um by 8 um
     - 3.09 %
     - 2.12 %
     - 1.29 %
     - 10.04 %

Four times the sensors' area takes the sigma from 4.9 to 3.5 %, and with the bias mirrors to
3.1 %, where the largest of the 19 draws lies 5.0 % from their mean. But the larger sensor
gates double the excess phase of G (at 100 kHz, -0.92 to -1.8 degrees in gm_fw), and the
cutoff rises 7 % against its prediction, which takes test_mode_prediction at tt to 10 %. The
next attempt has to speed up the sensor loop as it enlarges the sensors (sqn's followers and
MK1 and MK2, see test_mode_prediction_mismatch above), then draw sqn. None of these three states
was drawn as run here, and no bench other than testmode was run on them; attempt 6 below draws
the last of them with the damping of G/2.

Attempt 6 drew the last state with the damping of G/2 of attempt 5. On the larger sensor
gates the sensor loop rang (core_loop_stability 29.82 % at tt), so M13 and M14 are 4 um wide
(four twenty-firsts of I_N, four 1 um parts) and MK1 and MK2 6 um wide, which signs the core
off (``signoff run signoff/diverserailfilter_core.toml``: DRC and LVS clean,
core_loop_stability 12.55 % at worst, sqn 33695 um2). C1 and C2 were set from a fit of the
tt response so that its shape and cutoff (248.1 kHz) match the shipped filter's, and the
prediction's damping was fitted to that response (0.468). The figures, from ``signoff sim
signoff/diverserailfilter.toml BENCH --corner X`` on the extracted core:

.. list-table:: Attempt 6 on the filter benches (extracted core)
   :header-rows: 1

   * - bench
     - shipped circuit
     - attempt 6
   * - testmode, tt / ss_cold / ff_hot / sf / fs
     - 6.05 / 5.63 / 7.15 / 6.58 / 5.56 %
     - 0.007 / 1.51 / 2.94 / 0.12 / 0.60 %
   * - testmode, 5 samples at tt
     - 0.56 to 6.98 %
     - 1.45 to 3.75 %
   * - noise, mid-rail at ss, 70 C, 1.71 V (input_noise_ss_hot)
     - 395.4 uVrms
     - 269.2 uVrms
   * - noise, mid-rail at the locked corners
     - 273 to 290 uVrms
     - 199.4 to 216.6 uVrms
   * - cutoff, ff, 0 C, 1.89 V loaded / unloaded; ss, 70 C, 1.71 V
     - 317.3 / 332.8 / 190.2 kHz
     - 321.7 / 329.7 / 188.5 kHz
   * - thd_low_cm, 5 samples at tt
     - -39.73 dB worst
     - -42.07 dB worst
   * - cmfb at ff_hot
     - 74.96 / 70.93 deg (worst corners)
     - 74.4 / 70.9 deg
   * - loops at tt
     - 14.4 %
     - 12.55 %
   * - ac, gain_flatness at ss_cold / ff_hot / sf / fs
     - 0.46 / 0.53 / 0.36 / 0.37 dB
     - 1.54 / 0.543 / 0.571 / 0.377 dB

It was not adopted: gain_flatness, met at sf and missed at ss_cold and ff_hot, went over the
limit at sf and much further at ss_cold. The untrimmed G_P/G_N moved, so every corner takes
another trim code (tt 32, ss_cold 22, ff_hot 43, sf 26 and fs 41), and at ff_hot the trim
bench's untrimmed ratio fell from 0.976 to 0.925 (see "Longer sensors move sqn's G and with it
the trim"). The idd, func, startup and model benches were not run on it, and the ac bench over
its 10 samples and the noise bench with the planted gm_in fault were started and stopped
unfinished.
