Design review
=============

The plan of the filter was given, with the specification and its locked limits, to reviewers
who had no part in it. They worked concrete cases through it (headroom, range, stability and
start-up at the worst corner, the controller's sequences, the budgets) and reported the faults
they could show. A second reading of the revised plan added five more cases (V1 to V5). The
table keeps each case, how the plan or the circuit answers it, the run that covers it, and
where it stands in the first cut. The state column quotes schematic runs at tt unless it says
otherwise; ``signoff/pending`` lists everything still open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 18 15

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - state
   * - R1
     - The square-root-sum law assumes square-law devices; at a few hundred nA the lvt devices
       are in moderate inversion, so the gain dips 1.3 to 2.5 dB in the handover.
     - high
     - cmbias fitted to the cells' own gm(I) curves: limits and P scale from the curves, a
       handover lift from the smaller generator current, dead zones, 0.8 uA per N device.
     - gm bench (10 mV steps over the whole range), ac bench (25 mV grid)
     - open: gm spread 4.1 % at tt, gain flatness 0.38 dB at tt, 6.7 dB at ss_cold (no handover window there)
   * - R2
     - The generator's subthreshold tail leaves a few % of bias in the integrators' P cells,
       which expand and spoil thd_high_cm.
     - high
     - A dead zone on each cmbias output, inside the cell.
     - R2/R17 run (P-cell bias current of gm_fb at vcm = vhalf); thd bench
     - met: 0.022 nA (review, tt); thd_high_cm -50.8 to -52.4 dB over the five corners
   * - R3
     - P/N gm ratio drifts between corners and tilts across the P-only range with the n-well at
       VDD.
     - high
     - P sizes centred over the corners, P n-wells tied to their own sources.
     - ac at ss_cold and ff_hot; gain_flatness_mismatch
     - open: gain flatness 1.61 dB at ff_hot, 0.54 dB at sf, 0.63 dB at fs
   * - R4
     - At 0.3 V the P cell is the input and the N cell the feedback, and their curves add.
     - high
     - P cell at twice the N current and in stronger inversion, W L >= 4 um2.
     - R4 run (cell distortion at 0.2 V peak); thd bench and its mismatch row
     - open: cell THD -49.5 dB at 0.3 V (review, tt); thd_low_cm -39.7 dB at tt, -38.4 dB at ff_hot
   * - R5
     - At ss_cold, 1.71 V the N cell has almost no room at the handover reference.
     - high
     - vref_in tracks the N cell's lower edge (a replica), mid-rail runs use 100 mVpp and
       +-50 mV.
     - R5 run (smallest Vds - Vdsat of the level-shifter sources); func and testmode at ss_cold
     - run: smallest margins 195 mV (N) and 136 mV (P) at tt; the ss_cold window is closed
   * - R6
     - A one-sided generator starves its P output at ss_cold.
     - high
     - The paper's N half and complementary P half, vcm only on the input gates.
     - R6 run (cmbias sweep)
     - met at tt: P 1.558 uA at 0 V, N 0.799 uA at VDD, P 0.023 nA at 0.95 V (review); ss_cold checked only at cell level
   * - R7
     - The key rule had no frame end, and a wrapping counter accepts 32-bit frames.
     - medium
     - A stop condition, exactly 16 bits, lockout until reset, a saturating count.
     - logic bench (frames of 15 to 48 bits, prefixes, suffixes, flipped bits, resets)
     - met: logic.failures = 0
   * - R8
     - A synchronous reset never acts with sclk idle, and d_cosim hides an unknown state.
     - high
     - Asynchronous active-low reset with an on-chip pull-down; the bridge drives at {vdd}.
     - tests/test_logic.py power-up test; logic.unknown_outputs; func and system runs from
       power-up
     - met: no unknown output; see doc/failures/logic-reset-without-edge.rst
   * - R9
     - Parasitics, sigma(G) and the load bias the test-mode prediction past 8 %.
     - medium
     - Mid-rail is N alone in gm_in as in the integrators; total node capacitance used; long
       input devices.
     - testmode bench and its mismatch row
     - met at the five corners (3.6 to 6.8 %); 10.8 % over mismatch, open
   * - R10
     - Overload and lead-off are undefined.
     - medium
     - An overload run outside the locked rows.
     - overload run (one input at each rail for 100 us, then released)
     - run at tt only (make overload): peak 124 uA, recovery 3.6 us, 3.0 mV of common-mode error
   * - R11
     - A minimum regular-Vt switch is 61 kohm at ss_cold.
     - low
     - lvt switch devices, W = 1 um, L = 0.35 um.
     - tgate on-resistance runs
     - met: 4.9 kohm at tt and 10.1 kohm at ss_cold at 0.9 V (tgate runs, schematic)
   * - R12
     - Benches that could not see what they measure.
     - medium
     - 25 mV grid, handover points in the loops bench, one floating noise source, CMFB loop
       broken at the sense gates.
     - the benches themselves
     - built as described; the CMFB cell has separate sense pins for the break
   * - R13
     - A single-ended drive moves the common mode through the handover within each cycle.
     - medium
     - The model reports single-ended THD; the system run drives single-ended.
     - system bench; the model
     - system run met (0.10 dB); the model's single-ended THD sweep is in make model-sweeps
   * - R14
     - The source impedance was unstated.
     - medium
     - Sense resistors of 1.2 Mohm per side; benches drive through 10 kohm per side.
     - func and noise
     - built as described
   * - R15
     - Current and noise budgets were undercounted.
     - medium
     - G = 13 uS, node totals including parasitics and load.
     - idd, noise
     - met: 58 uA at tt; noise 279 to 299.5 uVrms over the corners
   * - R16
     - Comparing two DC replicas turns their offsets into gain error.
     - high
     - No replica servo.
     - gain_flatness_mismatch
     - no servo built; the mismatch row is open at 0.79 dB
   * - R17
     - VDD/2 inside the die-out width of the generator leaves current in the integrators' P
       cells.
     - high
     - Separate taps: vref_int = 0.3 VDD for the integrators, vref_in for gm_in.
     - R2/R17 run; thd_high_cm at ss_cold
     - met at tt (0.022 nA); at ss_cold VDD/2 is only 72 mV above vref_in
   * - R18
     - A 50 mV chord reads 9 to 11 % above gm at low current.
     - medium
     - G as the linear term of a cubic fit over +-25 and +-50 mV; 0.8 uA per device.
     - tests/test_tester.py; testmode
     - met: 50 mV chord 0.998 of gm at tt (review); fit tested in tests/test_tester.py
   * - R19
     - A slow replica loop could not meet the start-up row.
     - medium
     - Falls away with R16.
     - startup
     - met: 17 to 23 us over the five corners
   * - R20
     - The budget items did not add up.
     - medium
     - G fixed at 13 uS, 72 uA budget.
     - idd at 0 V, VDD/2 and VDD
     - met: 58 uA at tt
   * - V1
     - The binding rows would run on schematic cells, never the extracted input cell and bias
       generator.
     - high
     - The drawn core (sqn, sqp, cmbias of gm_in) gets its layout key, so every whole-filter
       bench simulates its extraction, and a configuration of kind analog.
     - the models configuration once the layout exists
     - not built yet; listed in signoff/pending
   * - V2
     - No locked corner skews N against P, so a Kp/Kn shift of 10 % could pass unseen.
     - medium
     - Run gain flatness at sf and fs and keep the result.
     - ac at sf and fs
     - open: sf and fs are corners of the project's configuration; gain flatness 0.54 and 0.63 dB
   * - V3
     - The output CMFB could lose its margin without its 1 pF load.
     - medium
     - Each CMFB carries its own grounded compensation; cmfb2 is reported as the worse of
       1 pF and no load.
     - cmfb bench
     - met: 69 to 75 deg, the worse of 1 pF and no load
   * - V4
     - The start-up row passes if both nodes settle at a wrong common mode.
     - medium
     - Two more rows: final common modes within 20 mV of vcmo, and a tone after start-up at
       normal gain.
     - startup bench (startup, startup_common_mode, startup_gain)
     - met: final common modes within 4.1 mV of vcmo, gain within 0.16 dB
   * - V5
     - A usual stop after a last bit of 1 adds a 17th edge, so the tester locks itself out.
     - medium
     - Key 16'hA5C6, MSB first, last bit 0; the stop rises in the 16th clock's high phase with
       no extra edge; sdi otherwise changes only while sclk is low.
     - logic bench; tester.frame
     - met: logic.failures = 0
