# diverserailfilter

diverserailfilter is a fully differential, second-order Butterworth gm-C lowpass with a 250 kHz
cutoff on SKY130, for the bioimpedance channel of a wearable sensor. Its input takes a common
mode anywhere from 0 V to VDD. The input transconductor is the rail-to-rail linear VI converter
of "A linear CMOS VI-converter with a common-mode input range from the negative to the positive
supply rail" (sections II and III): an N-input and a P-input difference-of-squares cell in
parallel, whose bias currents a common-mode bias generator moves from one cell to the other as
the input common mode moves, so that the sum of their gm stays constant. The filter runs from
1.71 V to 1.89 V and 0 C to 70 C, and draws about 60 uA.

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

RESULTS_TABLE

## Using it

`make` builds the cell netlists and the controller and runs the filter at typical (the func, ac
and idd benches), printing each row. `make test` is the test command: pytest on the project's
own Python, then `signoff run` on every configuration in signoff/, after printing
signoff/pending.

The project needs `signoff`, the sign-off tool of this machine, together with xschem, ngspice
(with its d_cosim and Icarus support), Icarus Verilog and the sky130A PDK under $PDK_ROOT.
Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in signoff/pending
the last line is SIGNOFF OPEN, which is not a sign-off. `.ci/run` installs what the project
uses and runs `make test` from a clean build.

The leaf cells are xschem schematics. cmfb and tgate were written by hand. sqn, sqp, outcopy and
cmbias were first typed out from device tables by short design-time scripts that are not part
of the project; the .sch files are now the sources and have been edited directly since. The
levels above the cells, the benches and the controller are written by hand.
`scripts/plots.py` makes the PNG plots in doc/ from a sign-off run folder.

| folder | contents |
|---|---|
| xschem/ | leaf cells: sqn, sqp, cmbias, outcopy, cmfb, tgate |
| spice/ | gm_r2r (sqn + sqp + cmbias) and the filter top level |
| rtl/ | test_ctrl.sv and its self-checking testbench |
| benches/ | ngspice decks and their post-processing, the tester and system scripts |
| tester/ | key frame waveforms and the tester's gm fit |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes and the record of design failures |
| tests/ | pytest tests; tests/cases holds the inputs the project wrote |
