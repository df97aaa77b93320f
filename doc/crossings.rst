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
one bench at a time. The benches without a trim search run gm_in at code 32.

- gm_r2r (loops): met everywhere, 13.2 % to 19.6 % overshoot against 20 %. The worst are ff at
  0 C (19.59 % at both supplies), above the 19.29 % of tt.
- cmfb: met everywhere, phase margins 75.5 deg and 71.5 deg at the least against 50 deg.
- start-up: met everywhere, settled in 26.9 us to 34.0 us. The tone's gain after start-up is
  0.90 dB from its expected value at fs, 70 C, 1.71 V, against a limit of 1 dB, where the other
  crossings give 0.05 dB to 0.13 dB.
- cmbias and its P trim (trim bench, 27 C and 1.8 V, no locked row): steps of 0.51 % to
  0.6993 % of G_P everywhere, and a range of -16.81 % to +18.40 % at ss, -16.67 % to +18.07 %
  at sf, -19.14 % to +22.46 % at ff and -19.03 % to +22.31 % at fs. That meets the architecture's
  -16 % to +18 % in steps of 0.7 % or less at every crossing, with under 0.1 % to spare at sf
  (range) and at ff and fs (step). The untrimmed P/N ratio is 1.13 at ss and 1.11 at sf, inside
  the range. The trim bench was run again at all twelve crossings after the P mirror was cut to
  85.5 and 84.5 fixed units (``scripts/crossings.py --only trim``). The other benches' figures
  are from the first mirror, whose P output at code 32 was 0.05 % higher.
- the filter with its controller and switches (func): met everywhere, gain error 0.06 dB to 0.15 dB and
  stopband 20.7 dB to 25.3 dB, except that at fs, 70 C, 1.71 V the gain error is 0.85 dB
  against 1 dB. That crossing is the one where start-up's tone gain is also near its limit,
  so it is the first place to look when the gain at 20 kHz moves.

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
