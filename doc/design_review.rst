Design review
=============

The plan of the filter was given, with the specification and its locked limits, to reviewers
who had no part in it. They worked concrete cases through it (headroom, range, stability and
start-up at the worst corner, the controller's sequences, the budgets) and reported the faults
they could show. A second reading of the revised plan added five more cases (V1 to V5). The
first cut was then run at five corners and reviewed again (D1 to D8), and so were a DC replica
servo of the P/N ratio, since withdrawn (S1 to S5), and the production trim that replaced it
(T1 to T5). The table keeps each case, how the plan or the circuit answers it, the run that
covers it, and where it stands. The state column quotes schematic runs at tt unless it says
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
     - gm bench (10 mV steps over the whole range, now 25 mV with 5 mV over the handover), ac bench (25 mV grid)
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
     - met at the five corners on the extracted core (5.56 to 7.15 %); 6.98 % over mismatch,
       met (clean-clone run of .ci/run)
   * - R10
     - Overload and lead-off are undefined.
     - medium
     - An overload run outside the locked rows.
     - overload run (one input at each rail for 100 us, then released)
     - run at tt, ss_cold and ff_hot on the extracted core (make overload): peak 137 uA, recovery
       within 6.6 us, 4.6 mV of common-mode error at most, gain after release within 0.044 % of
       the gain before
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
   * - D1
     - At ss_cold the P cell stops near 0.60 V and the N cell starts near 0.72 V, and the
       handover was centred at 0.78 V, so gm fell to 7.2 uS at 0.65 V and the gain to -6.7 dB.
     - high
     - The P cell keeps its stronger inversion. The generator hands over in the gap at partial
       currents, with steeper ramps centred on a vref_in midway between replicas of the N and P
       edges.
     - gm and ac benches at five corners; the R5 margin run across the handover at ss_cold
       (review bench)
     - open: the handover now lies in the gap (N share 100 % at VDD/2 at ss_cold, R5 margins
       163 mV N and 130 mV P at ss_cold), and gain_flatness at ss_cold is 0.59 dB (ac,
       schematic, code 17); notches 20 to 40 mV under vref_in remain at ff_hot and fs (see
       gain_flatness in signoff/pending)
   * - D2
     - The P-only plateau was 0.929 to 0.996 of the N-only one over five corners, up to 10 %
       under the devices' own P/N ratio, with up to 4 % tilt.
     - high
     - The P-path loss is found from a table per corner and mended; gm_in's P scale then gets a
       6-bit production trim found from test-mode G at 0.3 V and VDD - 0.3 V at 27 C.
     - the table in doc/bias_generator.rst; trim bench; gain_flatness at five corners with the
       search in every run
     - partly met: P output at full share 1.57 to 1.60 uA at five corners (first cut 1.29 uA at
       ss_cold); untrimmed P/N 0.956 to 1.040 (trim bench); the search lands at codes 17 to 33
       with no saturation (ac, five corners)
   * - D3
     - At ff_hot gm fell 8 % at 0 V and 16 % at 1.89 V, because the level-shifter drains left
       their gates by more than a threshold.
     - high
     - M7 and M8 get a cascode bias of their own in both cells, and the sensors follow.
     - gate-drain margins of M1 and M3 at vcm = 0 and VDD at ff_hot (cells bench);
       gain_flatness at ff_hot and at the ff, 70 C, 1.71 V crossing
     - met on the cells: margins of M1 and M3 67 and 71 mV (sqn at VDD) and 81 and 56 mV (sqp
       at 0 V), G at the rail within 1.8 % (cells bench, ff_hot); gain_flatness at ff_hot still
       misses on the handover notch
   * - D4
     - thd_low_cm was -39.7 dB at tt, -38.4 dB at ff_hot and -38.7 dB at fs, because the P and
       N cells bend opposite ways at 0.2 V and both cells read worse than their devices.
     - high
     - A table of each cell's deviation from linear at 0.2 V, device and cell, at five corners;
       P sizes and copy stage chosen so the two agree within 1 %.
     - the table in doc/cells.rst; thd_low_cm at five corners and its mismatch row
     - met: thd_low_cm -44.34 dB tt, -48.11 ss_cold, -41.48 ff_hot, -48.84 sf, -42.19 fs;
       -42.54 dB worst of 5 samples (thd, schematic, code 32); the -43 dB aim is missed at
       ff_hot and fs
   * - D5
     - test_mode_prediction_mismatch was 10.8 % and gain_flatness_mismatch 0.79 dB, which
       implies about 4 % sigma of G per transconductor.
     - medium
     - A delvto sensitivity run of gm_r2r names the devices that set sigma(G) and
       sigma(G_P/G_N), and they are sized to 1 % per transconductor.
     - the sensitivity table in doc/cells.rst; the three mismatch rows
     - open: sigma(G) 2.82 % per transconductor with degenerated sensors, 73 % of its variance
       from sqn's sensors and copies; test_mode_prediction_mismatch met on its 5 samples (6.98 %)
       but missed on 5 of 19 draws (doc/cells.rst)
   * - D6
     - The ac and gm benches reached their operating point only through ngspice's fallbacks.
     - medium
     - Find the node or state that needs it and mend it, with .nodeset only where a circuit has
       two states.
     - signoff's note on the transient fallback, absent from every bench
     - met for the transient fallback: no ac run at the five corners and no gm run at tt
       reaches it; every operating point of a whole-filter run still needs gmin stepping, which
       sets the CI time
   * - D7
     - With vref_in at 0.783 V at ss_cold the N share at VDD/2 was 88 %, so G_in(mid) sat 6 to
       7 % under G_fb.
     - medium
     - vref_in midway between the edge replicas; N share at VDD/2 of 99 % or more at ss_cold,
       1.71 V.
     - N share at VDD/2 (review bench, ss_cold)
     - met: N share at VDD/2 100.0 % at ss_cold, 1.71 V (review deck, scratch copy)
   * - D8
     - The handover's features are 10 to 20 mV wide, so a 25 mV grid can step over a notch.
     - medium
     - The ac bench adds 5 mV steps over vref_in +- 0.15 V to its 25 mV grid.
     - the ac bench and its post script's gap checks (tests in tests/test_measure.py)
     - built: 5 mV steps over vref_in +- 0.15 V and a 25 mV grid elsewhere, in the ac bench's
       transient at 10 kHz, checked by the post script's gap tests
   * - S1
     - A DC replica servo of the P/N ratio had no return path, so its integrator would run to a
       rail.
     - high
     - Withdrawn. The P trim acts on gm_in's own P scale and is found by measuring gm_in.
     - the trim search in the ac, thd and gm benches, which print the code
     - built: trim_code printed by ac, thd and gm in every run
   * - S2
     - Replica offsets gave about 4.7 % sigma of the P/N ratio at a 150 mV drive.
     - high
     - Withdrawn. Test mode measures G from symmetric DC steps, so offset cancels in the linear
       term.
     - gain_flatness_mismatch with the search in every sample; tests of tester/trim.py
     - built: the search takes the linear term of symmetric steps; gain_flatness_mismatch not
       run yet
   * - S3
     - A 150 mV drive compares large-signal chords, so the servo would settle at G_P/G_N =
       0.975 at tt.
     - medium
     - The trim takes G as the linear term of a cubic fit over +-25 mV and +-50 mV steps, as
       the cutoff prediction does.
     - tests of tester/trim.py (the cubic bend is not read as gain); trim bench
     - built: tests of tester/trim.py
   * - S4
     - The servo's summing node sat at the control gate's voltage, not at vcmo, and the cells'
       output resistance gave 5 to 6 % error.
     - high
     - Withdrawn. The trim's measurement holds the pads at VDD/2, like the test-mode
       prediction.
     - the search in ac and thd (pads held at VDD/2 through 100 ohm)
     - built
   * - S5
     - Servoing only the P full scale leaves the handover crossing uncorrected by about +-2.5
       %.
     - medium
     - The trim scales cmbias's whole P output after its dead zone, so ramp and plateau move
       together; the margin runs are repeated at the code extremes.
     - gain_flatness at five corners; margin runs at codes 0 and 63
     - built; margins at the code extremes in T3
   * - T1
     - Five bits centred on code 16 left an ff die at +3 sigma stuck at code 31 with 2 to 2.7 %
       of G_P uncorrected.
     - high
     - 6 bits, code 32 untrimmed, at least -16 % to +18 % of G_P in steps of 0.7 % or less;
       successive approximation clamped at 0 and 63 with a saturation flag.
     - trim bench (range and steps per corner); trim_code and trim_saturated printed by ac, thd
       and gm in every run
     - met on the extracted core: range -16.67 % to +18.07 % at sf, -16.81 % to +18.40 % at ss
       and wider at tt, ff and fs, steps 0.51 to 0.6993 % of G_P, monotonic (trim bench at the
       five corners and at the ss and sf crossings); under 0.1 % to spare at sf and at ff and fs
   * - T2
     - The thd bench drove the top level with the co-simulated controller, which allows one
       analysis per run, so the search could not run there.
     - high
     - The thd bench instantiates diverserailfilter_core with test_en and the pads driven from
       sources: search at 27 C and 1.8 V, then the corner, then the one transient.
     - thd bench, which prints the code
     - built: thd on diverserailfilter_core with the search, code printed
   * - T3
     - At the highest code the P current rises about 30 %, lifting sqp's drains at ff, 70 C,
       vcm = 0, where the first cut already lost 8 %.
     - high
     - The D3 gate-drain margin run is repeated at code 63 at ff_hot and at ff, 70 C, 1.71 V,
       and the R5 run at ss_cold at code 0.
     - cells bench at code 63; review bench at code 0
     - met: sqp margins 75.9 and 49.9 mV at ff_hot and 76.1 and 52.3 mV at ff, 70 C, 1.71 V
       with the P bias of code 63 (cells bench, 2.1 uA); R5 at ss_cold at code 0 gives 163 and
       130 mV
   * - T4
     - cmbias's input pairs gave 6.4 mV sigma of relative ramp shift, which moves G by about 3
       % at the crossing whatever the code.
     - high
     - The relative ramp position enters cmbias's sensitivity table, and the pairs are sized
       for 2 mV sigma or less.
     - the sensitivity table in doc/bias_generator.rst; gain_flatness_mismatch
     - open: 3.49 mV sigma of relative ramp shift (first cut 6.4 mV); wider pairs made the
       limiting halves ring (doc/failures/cmbias-wide-pair-ringing.rst)
   * - T5
     - The plateau limit was stated twice (2 % and 1.5 %), and the drift from 27 C left out the
       generator and supply.
     - medium
     - One limit of 1.5 %, judged at each corner's temperature and supply; the mid-rail term in
       the budget.
     - trim bench: G_P/G_N at code 32 at 27 C, 1.8 V and at the corner
     - built: the trim bench prints G_P/G_N at code 32 at 27 C, 1.8 V and at the corner
   * - N1
     - Noise over 300 uVrms where sqp carries the input; the bench ran at mid-rail only.
     - high
     - none yet: degeneration needs drain room; a twice-wider front end waits on more samples
     - noise bench over common mode
     - open
   * - N2
     - Noise over 300 uVrms at mid-rail at ss, 70 C, 1.71 V, lowest cutoff; gm_fw leads.
     - high
     - none yet: damping G/2 meets it; larger sqn sensors then hold the prediction but move the
       trim and break gain_flatness
     - row input_noise_ss_hot
     - open
   * - F1
     - Cutoff over 350 kHz at ff, 0 C, 1.89 V, unloaded; no bench ran cold or without load.
     - high
     - C1 and C2 11 % larger
     - cutoff bench, three crossing rows
     - met: 190 to 333 kHz (clean-clone run of .ci/run)
   * - E1
     - Datasheet: gain_flatness also missed at ss_cold; model THD single-ended at mid-rail; trim table stale.
     - medium
     - documents corrected
     - none, documents only
     - done
