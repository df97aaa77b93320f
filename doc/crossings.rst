Corner crossings
================

The locked corners are tt, ss_cold and ff_hot, and the project adds sf and fs. The
specification's ranges also allow the other combinations of process, supply and temperature,
so each block's shortest bench is run once at those crossings, outside CI. The crossing
corners are in ``crossings/diverserailfilter_crossings.toml`` (the sign-off configuration plus
twelve corners), and ``make crossings`` runs every block's bench at every one of them through
``scripts/crossings.py``, which writes a table like the one below into build/crossings.rst.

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

What was run
------------

These runs used the schematic cells (``--schematic``) of this round's sqn, sqp and cmbias with
the P trim at code 32. gm_r2r's loops bench ran at all twelve crossings and met the
specification's 20 % everywhere (5.5 % to 8.2 %). The first attempt to run the other blocks
started several corners of one bench at once, and those runs shared one run folder and gave
no figure; only one crossing of each survived. The script now runs a bench's corners one
after another. The cmfb, func, startup and trim benches have therefore not been run at the
other crossings, and the whole filter's gain over common mode has not been run at the ff,
70 C, 1.71 V crossing. These stand in ``signoff/pending`` under corner_crossings.

.. list-table::
   :header-rows: 1

   * - block
     - crossing
     - figure
     - state
     - run
   * - gm_r2r (sqn, sqp, cmbias)
     - ss_cold_high
     - loop_stability 8.19 % (at most 20)
     - met
     - signoff sim crossings/diverserailfilter_crossings.toml loops --corner ss_cold_high --schematic
   * - gm_r2r (sqn, sqp, cmbias)
     - ss_hot_low
     - loop_stability 5.55 % (at most 20)
     - met
     - signoff sim crossings/diverserailfilter_crossings.toml loops --corner ss_hot_low --schematic
   * - gm_r2r (sqn, sqp, cmbias)
     - ss_hot_high
     - loop_stability 6.12 % (at most 20)
     - met
     - signoff sim crossings/diverserailfilter_crossings.toml loops --corner ss_hot_high --schematic
   * - gm_r2r (sqn, sqp, cmbias)
     - ff_hot_low
     - loop_stability 5.88 % (at most 20)
     - met
     - signoff sim crossings/diverserailfilter_crossings.toml loops --corner ff_hot_low --schematic
   * - gm_r2r (sqn, sqp, cmbias)
     - ff_cold_low
     - loop_stability 6.89 % (at most 20)
     - met
     - signoff sim crossings/diverserailfilter_crossings.toml loops --corner ff_cold_low --schematic
   * - gm_r2r (sqn, sqp, cmbias)
     - ff_cold_high
     - loop_stability 6.9 % (at most 20)
     - met
     - signoff sim crossings/diverserailfilter_crossings.toml loops --corner ff_cold_high --schematic
   * - gm_r2r (sqn, sqp, cmbias)
     - sf_cold_low
     - loop_stability 7.23 % (at most 20)
     - met
     - signoff sim crossings/diverserailfilter_crossings.toml loops --corner sf_cold_low --schematic
   * - gm_r2r (sqn, sqp, cmbias)
     - sf_hot_low
     - loop_stability 6.05 % (at most 20)
     - met
     - signoff sim crossings/diverserailfilter_crossings.toml loops --corner sf_hot_low --schematic
   * - gm_r2r (sqn, sqp, cmbias)
     - fs_cold_low
     - loop_stability 6.99 % (at most 20)
     - met
     - signoff sim crossings/diverserailfilter_crossings.toml loops --corner fs_cold_low --schematic
   * - gm_r2r (sqn, sqp, cmbias)
     - fs_hot_low
     - loop_stability 5.54 % (at most 20)
     - met
     - signoff sim crossings/diverserailfilter_crossings.toml loops --corner fs_hot_low --schematic
   * - gm_r2r (sqn, sqp, cmbias)
     - ff_hot_rc_high
     - loop_stability 7.1 % (at most 20)
     - met
     - signoff sim crossings/diverserailfilter_crossings.toml loops --corner ff_hot_rc_high --schematic
   * - gm_r2r (sqn, sqp, cmbias)
     - ss_cold_rc_low
     - loop_stability 7.42 % (at most 20)
     - met
     - signoff sim crossings/diverserailfilter_crossings.toml loops --corner ss_cold_rc_low --schematic
   * - cmfb
     - ss_hot_high
     - cmfb1_phase_margin 74.97 deg, cmfb2_phase_margin 72.62 deg (at least 50)
     - met
     - signoff sim crossings/diverserailfilter_crossings.toml cmfb --corner ss_hot_high --schematic
   * - filter with controller and switches
     - ss_hot_high
     - function_gain 0.13 dB (at most 1); function_stopband 24.74 dB (at least 15)
     - met
     - signoff sim crossings/diverserailfilter_crossings.toml func --corner ss_hot_high --schematic
   * - start-up of the whole filter
     - ss_cold_high
     - startup 30.94 us (at most 100); startup_common_mode 4.5 mV (at most 20); startup_gain 0.117 dB (at most 1)
     - met
     - signoff sim crossings/diverserailfilter_crossings.toml startup --corner ss_cold_high --schematic
