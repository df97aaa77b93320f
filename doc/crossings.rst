Corner crossings
================

The locked corners are tt, ss_cold and ff_hot, and the project adds sf and fs. The
specification's ranges also allow the other combinations of process, supply and temperature,
so each block's shortest bench is run once at those crossings, outside CI. The crossing
corners are in ``crossings/diverserailfilter_crossings.toml`` (the sign-off configuration plus
twelve corners), and ``make crossings`` runs every block's bench at every one of them through
``scripts/crossings.py``, which writes the tables below into build/.

=================  ========  =======  ======  ============
crossing           process   supply   temp    res and cap
=================  ========  =======  ======  ============
ss_cold_high       ss        1.89 V   0 C     nominal
ss_hot_low         ss        1.71 V   70 C    nominal
ss_hot_high        ss        1.89 V   70 C    nominal
ff_hot_low         ff        1.71 V   70 C    nominal
ff_cold_low        ff        1.71 V   0 C     nominal
ff_cold_high       ff        1.89 V   0 C     nominal
sf_cold_low        sf        1.71 V   0 C     nominal
sf_hot_low         sf        1.71 V   70 C    nominal
fs_cold_low        fs        1.71 V   0 C     nominal
fs_hot_low         fs        1.71 V   70 C    nominal
ff_hot_rc_high     ff        1.89 V   70 C    high
ss_cold_rc_low     ss        1.71 V   0 C     low
=================  ========  =======  ======  ============

Four crossings that the locked corners do not reach are not crossing runs but rows of the
sign-off configuration, judged in every CI run: the noise over the input common mode and at
mid-rail at ss, 70 C and 1.71 V with high R and C (input_noise_over_cm_ss_hot and
input_noise_ss_hot), and the cutoff at ff, 0 C and 1.89 V with low R and C, with 1 pF per side
and unloaded (cutoff_ff_cold and cutoff_ff_cold_no_load), and at ss, 70 C and 1.71 V with high
R and C (cutoff_ss_hot). The crossings below ran no noise or cutoff bench.

What was run
------------

Every block's shortest bench ran at all twelve crossings on the extracted core (sqn, sqp and
cmbias as drawn, in all three transconductors), with ``scripts/crossings.py --only BENCH``,
one bench at a time. After C1 and C2 grew by 11 % and the CMFB's sinks became 16 um long, the
cmfb, func and start-up benches were run again at all twelve crossings, the three benches side
by side and each bench's crossings one after another. The benches without a trim search run
gm_in at code 32.

- gm_r2r (loops, gm_r2r alone, which neither change touches): met everywhere, 13.2 % to 19.6 % overshoot against 20 %. The worst are ff at
  0 C (19.59 % at both supplies), above the 19.29 % of tt.
- cmfb: met everywhere, phase margins 74.8 deg and 70.9 deg at the least against 50 deg (run
  again with C1 and C2 11 % larger and the CMFB's 16 um sinks).
- start-up (run again with the same two changes): settled in 26.7 us to 33.3 us everywhere. The
  tone's gain after start-up is 0.83 dB from its expected value at fs, 70 C, 1.71 V (0.90 dB
  before the two changes), against a limit of 1 dB, where the other crossings give 0.04 dB to
  0.12 dB. The common-mode error is 0.67 mV to 3.37 mV at ten crossings. At fs, 70 C, 1.71 V and
  at ff, 70 C, 1.89 V with high R and C it is 0.52 mV and 0.63 mV. The run's cm_error_mv is printed in mV
  (benches/startup_post.py), but ``signoff sim`` judged those two values too small for the unit
  and set the row aside as not measured, so the generated table says "did not run" there. The
  startup [[bench]] does not give ``as_printed = ["cm_error_mv"]``, which would tell it the unit.
- cmbias and its P trim (trim bench, 27 C and 1.8 V, no locked row): steps of 0.51 % to
  0.6993 % of G_P everywhere, and a range of -16.81 % to +18.40 % at ss, -16.67 % to +18.07 %
  at sf, -19.14 % to +22.46 % at ff and -19.03 % to +22.31 % at fs. That meets the architecture's
  -16 % to +18 % in steps of 0.7 % or less at every crossing, with under 0.1 % to spare at sf
  (range) and at ff and fs (step). The untrimmed P/N ratio is 1.13 at ss and 1.11 at sf, inside
  the range. The trim bench was run again at all twelve crossings after the P mirror was cut to
  85.5 and 84.5 fixed units (``scripts/crossings.py --only trim``). The other benches' figures
  are from the first mirror, whose P output at code 32 was 0.05 % higher.
- the filter with its controller and switches (func, run again with C1 and C2 11 % larger and
  the CMFB's 16 um sinks): met everywhere, gain error 0.05 dB to 0.14 dB and stopband 22.2 dB
  to 26.9 dB, except that at fs, 70 C, 1.71 V the gain error is 0.78 dB (0.85 dB before the two
  changes) against 1 dB. That crossing is the one where start-up's tone gain is also near its
  limit, so it is the first place to look when the gain at 20 kHz moves.

The whole filter's gain over common mode (the ac bench) was not run at the crossings, because
it is not a block's shortest bench; the fast and hot crossing at low supply (ff_hot_low) is the
one where its notch would be looked for first.

The figures above were made before sqn's bias detector was reworked, sqp's detector
pull-ups were widened, cmbias's dead zones were refitted and sqn's sensors and copies were
degenerated. On the final cells the crossings have not been run again, except the trim bench.
A run of the loops bench at all twelve crossings on an intermediate layout of the new
detector (before the degeneration, with the detector's PMOS beside MK1 and MK2) gave 20.07 %
and 20.11 % at ff, 0 C, over the 20 % limit, with g9 and g10 1.2 fF heavier than in the
layout now drawn. On the five locked corners the final cells give 12.45 % to 14.4 % on the
same bench (clean-clone run of .ci/run), against 13.61 % to 19.24 % for the detector alone,
so the doubled follower current of the degenerated sensors leaves more room at the ff, 0 C
crossings too, but that has not been run.

An earlier round ran gm_r2r's loops bench on the schematic cells at all twelve crossings
(5.5 % to 8.2 %) and cmfb, func and startup at one crossing each, all met.

.. include:: crossings_loops.rst

.. include:: crossings_cmfb.rst

.. include:: crossings_startup.rst

.. include:: crossings_trim.rst

.. include:: crossings_func.rst
