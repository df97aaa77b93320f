# diverserailfilter

diverserailfilter is a fully differential, second-order Butterworth gm-C lowpass with a 250 kHz
cutoff on SKY130, for the bioimpedance channel of a wearable sensor. Its input takes a common
mode anywhere from 0 V to VDD. The input transconductor is the rail-to-rail linear VI converter
of "A linear CMOS VI-converter with a common-mode input range from the negative to the positive
supply rail" (sections II and III): an N-input and a P-input difference-of-squares cell in
parallel, whose bias currents a common-mode bias generator moves from one cell to the other as
the input common mode moves, so that the sum of their gm stays constant. The P cell's scale in
the input transconductor is trimmed once in production (a 6-bit code on ptrim0 to ptrim5, found
by the tester in test mode), so the gain over common mode is trimmed and the offset is not. The
input cell and its bias generator are drawn in Magic and every whole-filter bench simulates
their extraction. The filter runs from 1.71 V to 1.89 V and 0 C to 70 C, and draws about
64 uA at typical.

```
             vcm_in (two 1.2 Mohm kit resistors)
               |
  inp --+------v---+ o1p/o1n         node 1 (C1)          node 2 (C2)
        |  gm_in   |---S1---+-----------------+  gm_fw  +---------------+--> outp
  inn --+----------+   |    |                 |-------->|               |    outn
                       S2   |<-- damping -----| outcopy |               |
                       |    |<---------------- gm_fb <-------------------+
     tstp/tstn <-------+    CMFB1                                 CMFB2
                                 vref_in, vref_int, vhalf, vcmo references
  sclk, sdi, rst_n --> test_ctrl (SystemVerilog) --> test_en --> S1 / S2
```

Every transconductor has the same G, about 13 uS, so H(s) = G^2 / (C1 C2 s^2 + G C2 s + G^2)
with unity DC gain, f0 = G / (2 pi sqrt(C1 C2)) and Q = sqrt(C1/C2). C1 and C2 are the nodes'
total capacitances (floating cap_mim_m3_1 halves with swapped plates, parasitics, and half of
the 1 pF load on node 2). The integrators gm_fw and gm_fb reuse the input transconductor with
their common-mode input at VDD/2 and their handover reference at 0.3 VDD, so they run on the
N cell alone. The design and its review are described in doc/, and doc/design_review.rst keeps
the review's findings with the run that covers each.

## Results

The figures below come from one `signoff run signoff/diverserailfilter.toml` of this tree in a
clean clone (a run of `.ci/run`, 87 minutes on 8 cores), with sqn, sqp and cmbias
simulated as extracted from their layout in gm_in, gm_fw and gm_fb, and outcopy, cmfb and tgate
as schematics. They are given at tt and at the corner where each is worst of tt, ss_cold,
ff_hot, sf and fs. doc/datasheet.rst has every row at every corner, and signoff/pending lists
every row that is not met, with its reason.

| row | limit | tt | worst corner or sample | state |
|---|---|---|---|---|
| function_gain (20 kHz, 100 mVpp) | <= 1 dB | 0.11 dB | 0.12 dB (sf) | met |
| function_stopband (1 MHz) | >= 15 dB | 24.3 dB | 22.8 dB (ff_hot) | met |
| system_typical (single-ended, test-mode round trip) | <= 1 dB | 0.10 dB | tt only | met |
| cutoff | 170 to 350 kHz | 248 kHz | 220 to 273 kHz | met |
| cutoff at the crossings (cutoff bench, mid-rail) | 170 to 350 kHz | | 190 kHz (ss, 70 C, 1.71 V, 1 pF per side) to 333 kHz (ff, 0 C, 1.89 V, unloaded) | met |
| gain_flatness (10 kHz, after the trim search) | <= 0.5 dB | 0.28 dB | 0.53 dB (ff_hot); at ss_cold a notch near 0.73 V, narrower than the ac bench's 5 mV steps, goes below -0.5 dB | open at ff_hot and ss_cold |
| gain_flatness_mismatch | <= 0.5 dB | | 0.74 dB (worst of 10) | open |
| thd_low_cm (0.3 V) | <= -40 dB | -42.6 dB | -41.4 dB (ff_hot) | met; -39.7 dB over mismatch, open |
| thd_high_cm (VDD - 0.3 V) | <= -40 dB | -54.7 dB | -52.3 dB (ss_cold) | met; -45.6 dB over mismatch, met |
| input_noise (mid-rail, the five locked corners) | <= 300 uVrms | 279 uVrms | 290 uVrms (sf) | met |
| input_noise_over_cm (0 V to VDD, after the trim search) | <= 300 uVrms | 353 uVrms | 405 uVrms (ss_cold) | open |
| input_noise_over_cm_ss_hot (ss, 70 C, 1.71 V) | <= 300 uVrms | | 468 uVrms | open |
| input_noise_ss_hot (mid-rail, ss, 70 C, 1.71 V) | <= 300 uVrms | | 395 uVrms | open |
| cmfb1 / cmfb2 phase margin | >= 50 deg | 77 / 73 deg | 75 / 71 deg (fs, ff_hot) | met |
| supply_current | <= 80 uA | 64.1 uA | tt only | met |
| test_mode_prediction | <= 8 % | 6.0 % | 7.2 % (ff_hot) | met; 7.0 % over its 5 mismatch samples, met, but 5 of 14 further draws miss (pending) |
| loop_stability (overshoot of gm_r2r's loops) | <= 20 % | 14.4 % | 14.4 % (tt) | met |
| startup | <= 100 us | 29.4 us | 33.2 us (ss_cold) | met |
| model_agreement (model cutoff) | <= 5 % | 0.66 % | 0.71 % (ss_cold) | met |
| gm_flatness (stretch) | <= 3 % | 3.0 % | 55 % (ss_cold) | missed |
| logic_bench, logic_reset | 0 | 0, 0 | | met |
| flow_routing, flow_setup_slack, flow_hold_slack | 0, >= 0, >= 0 | 0, 22.2 ns, 0.26 ns | slow and fast | met |

The model's figures are those of the model bench's own runs (the model against the
transistors at the same corner).

Each figure in the docs comes from one of four sources, and says which:

| source | what it covers | figures |
|---|---|---|
| extracted layout | sqn, sqp and cmbias as extracted from their layout, with outcopy, cmfb and tgate as schematics | every row of the table above but the model's and the controller's, the trim codes, the untrimmed offset (`make offset`), the overload runs (`make overload`), the gain and gm plots, and the transistor cutoff that model_agreement compares with |
| model | the Python model, fitted to runs of the extracted core at the same corner | model_agreement's model cutoff, the gain error over common mode before and after the P trim, THD against amplitude, noise, SNR and dynamic range (`make model-sweeps`) |
| schematic | the xschem cell netlists, with estimated wire loads | the review figures that the datasheet marks as schematic (`make review`), and the area estimates of the blocks that are not drawn |
| flow | test_ctrl through the stock OpenROAD flow on sky130hd | flow_routing, the two slack rows and the controller's area (`make flow`) |

## Planted faults

Each planted fault is a patch in tests/faults/ that `signoff run` applies to a copy of the
project, rebuilds and reruns against the row that must catch it.

| fault | slip | caught by |
|---|---|---|
| key_count_off_by_one | test_ctrl enters test mode after 15 bits instead of 16 | logic_bench |
| cmfb_no_compensation | the CMFB's compensation capacitors CCP and CCN left out | cmfb1_phase_margin |
| gm_in_bias_half | gm_in's bias mirror at half width, which moves G_in and the model's gain and noise | input_noise |
| shared_quad_well | sqp's input quad drawn in one n-well instead of A B B A | LVS of sqp (core configuration) |

## Using it

`make` builds the cell netlists, the drawn core's layout, the controller and the benches' trim
search, then runs the filter at typical (the func, ac and idd benches, one process each) and
prints each row, a missed one marked as missed. `make test` is the test command: pytest on the
project's own Python, then `signoff run` on every configuration in signoff/, after printing
signoff/pending. `make crossings` runs each block's shortest bench at the crossings of process,
supply and temperature that the locked corners leave out (doc/crossings.rst), and `make
layout-png` redraws doc/core_layout.png. `make overload` runs the overload bench (each input held at a
rail for 100 us, then released) at tt, ss_cold and ff_hot, outside the locked rows. `make
model-sweeps` gives the model's long records at tt, ss_cold and ff_hot (doc/model.rst), and `make
offset` the untrimmed input-referred offset at tt, nominal and over 10 mismatch samples. Both run
at most two simulations at once (`SIM_JOBS`). `scripts/area.py` writes the datasheet's area table
from the core's sign-off report, the netlists and the flow's report.

`make flow` runs the flow bench, which takes test_ctrl through the stock OpenROAD-flow-scripts
flow for sky130hd in build/flow/ (flow/config.mk, with sclk at 10 MHz in flow/test_ctrl.sdc) and
then times the routed block at the slow and fast corners with a 5 % derate. It prints the
detailed router's last violation count and the worst setup and hold slack of the two corners,
which the rows flow_routing, flow_setup_slack and flow_hold_slack judge. A run takes about a
minute and a half, and doc/flow.rst has its figures.

The project needs `signoff`, the sign-off tool of this machine, together with xschem, ngspice
(with its d_cosim and Icarus support), Icarus Verilog, Magic, Netgen, KLayout, OpenROAD,
yosys, OpenROAD-flow-scripts under $FLOW_HOME and the sky130A PDK under $PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand
in signoff/pending the last line is SIGNOFF OPEN, which is not a sign-off. `.ci/run` installs
what the project uses and runs `make test` from a clean build.

There are two sign-off configurations. signoff/diverserailfilter.toml (kind models) holds every
locked row of the filter and simulates the drawn cells as extracted. signoff/diverserailfilter_core.toml
(kind analog) judges the drawn core alone: DRC, LVS, extraction, the gm bench's stretch row and
the project's loop-stability row of the extracted transconductor, and a planted layout fault.

The leaf cells are xschem schematics. cmfb and tgate were written by hand. sqn, sqp, outcopy and
cmbias were first typed out from device tables by short design-time scripts that are not part
of the project, and so were cmbias's P trim legs; the .sch files are the sources and are edited
directly. The levels above the cells, the benches, layout/core.tcl and the controller are
written by hand, except the trim search that the ac, thd and gm benches include, which
tester/trim.py writes into build/benches/ at build time.
`scripts/plots.py` makes the PNG plots in doc/ from a sign-off run folder.

| folder | contents |
|---|---|
| xschem/ | leaf cells: sqn, sqp, cmbias, outcopy, cmfb, tgate |
| layout/ | core.tcl, the Magic script that draws sqn, sqp and cmbias |
| spice/ | gm_r2r (sqn + sqp + cmbias) and the filter top level |
| rtl/ | test_ctrl.sv and its self-checking testbench |
| flow/ | the controller's OpenROAD flow configuration, SDC and timing check |
| benches/ | ngspice decks and their post-processing, the tester and system scripts |
| tester/ | key frame waveforms, the tester's gm fit and the P trim search |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| crossings/ | the crossing corners, for runs outside CI |
| doc/ | design review, design notes and the record of design failures |
| tests/ | pytest tests; tests/cases holds the inputs the project wrote, tests/faults the planted faults |
