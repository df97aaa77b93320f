Bias generator
==============

cmbias sets the bias of gm_in's two cells from the input common mode. It is the paper's N
half and complementary P half (both level shifters on vref, vcm only on the input gates),
each with its own limiter, a handover lift from the smaller half current, and a dead zone
on each output. This round changes four things: the reference vref_in sits midway between
replicas of the two cells' full-bias edges, the ramps are steeper, the P output path keeps
its headroom at the slow corners, and the P output passes through a 6-bit trim.

Every figure below comes from the schematic, except in the P trim's section, whose figures
come from the extracted layout. A run named by bench and corner is a
``signoff sim`` run of this tree. A run called a scratch deck was a design-time deck that
is not kept, built on the kit's corner models and the cells' netlists as signoff hands
them over.

The handover and vref_in
------------------------

At ss, 0 C and 1.71 V the two cells' full-bias edges do not overlap, so the handover runs in
the gap between them with each cell at a partial current. The edges below are the common
modes at which a cell's level-shifter current source leaves saturation (Vds - Vdsat = 0),
with the cell biased from a fixed current at full share (N 0.80 uA, P 1.55 uA) and at a
quarter of it (scratch deck, sqn and sqp alone).

======== ======== ======== =========== =========== ============= =========
corner   N edge   P edge   N edge 25 % P edge 25 % midway (full) vref_in
======== ======== ======== =========== =========== ============= =========
tt       0.660 V  0.840 V  0.525 V     1.110 V     0.750 V       0.752 V
ss_cold  0.695 V  0.645 V  0.565 V     0.895 V     0.670 V       0.674 V
ff_hot   0.620 V  1.045 V  0.480 V     1.300 V     0.833 V       0.834 V
sf       0.630 V  0.725 V  0.495 V     0.980 V     0.677 V       0.677 V
fs       0.685 V  0.945 V  0.555 V     1.235 V     0.815 V       0.819 V
======== ======== ======== =========== =========== ============= =========

vref_in is the midpoint of two replicas, a diode-connected input device of sqn at the level
shifter's current density over 35 kohm (the N edge) and an input device of sqp with its well
on its source at the P level shifter's density (the P edge), joined by two 720 kohm
strings. The N edge sits 38 mV under the N replica's Vgs and the P edge 73 mV over
VDD less the P replica's Vsg at every corner, and the 35 kohm resistor adds half of that
difference. The last column is vref_in as the filter's operating point gives it at tt,
ss_cold and ff_hot (the review bench's deck, run as a scratch copy) and as the replica
network alone gives it at sf and fs (scratch deck). The first cut's single N replica gave
0.742 V, 0.783 V and 0.695 V at tt, ss_cold and ff_hot.

The generator's ramps are steeper than in the first cut because its input pairs are wider
and run nearer weak inversion (40 um2 per N device, 2 x 3 um by 4 um per P side). Wider
pairs make the halves ring once they limit (see the failure notes), so the width stops
there. The dead zones and the lift were refitted to the steeper ramps over the corners.

The R5 run of the review bench sweeps the common mode with vref on the filter's own
vref_in replica, in 10 mV steps across the handover, and prints each cell's smallest
level-shifter margin (Vds - Vdsat of its level-shifter current source) wherever that cell's
generator output is above 1 % of its full value. At ss_cold (0 C, 1.71 V, vref_in
0.674 V; the review bench's deck run as a scratch copy without its transfer sweeps):

========== ================== ================== ============================
trim code  N margin, smallest P margin, smallest P output at full share
========== ================== ================== ============================
32         163 mV             130 mV             1.57 uA
0          163 mV             130 mV             1.16 uA
========== ================== ================== ============================

Across the handover the N cell's margin stays between 162 mV and 177 mV and the P cell's
between 130 mV and 134 mV, with the N share rising from 1 % at 0.61 V to 99 % at 0.73 V
and the P share falling from 99 % at 0.59 V to 0 at 0.73 V.

Mid-rail is the N cell alone in gm_in. The review bench prints the N output at VDD/2
against the full N output at VDD. At ss_cold, 1.71 V the share is 100.0 % (same scratch
copy): VDD/2 = 0.855 V lies 0.18 V above vref_in, and the N output has been at its limit
since 0.74 V.

The P path and P/N tracking
---------------------------

The first cut's P plateau fell up to 7 % under the N plateau at ss_cold and sf. The table of
the generator's outputs at full share found the loss in cmbias: its P output copy ran into
triode at the slow corners (the failure note on the P output copy's headroom gives the
mechanism). The outputs were taken on diode loads with vref at the corner's vref_in,
N at vcm = 1.3 V and P at 0.3 V (scratch deck, cmbias alone; first cut at vref = 0.75 V).

======== ================ ================ ================== ==================
corner   N, first cut     P, first cut     N, now (code 32)   P, now (code 32)
======== ================ ================ ================== ==================
tt       0.803 uA         1.566 uA         0.802 uA           1.585 uA
ss_cold  0.780 uA         1.291 uA (0 V)   0.779 uA           1.586 uA
ff_hot   0.824 uA         1.574 uA         0.824 uA           1.585 uA
sf       0.785 uA         1.389 uA (0 V)   0.785 uA           1.604 uA
fs       0.817 uA         1.550 uA         0.817 uA           1.567 uA
======== ================ ================ ================== ==================

In the first cut the P output at ss_cold also rose from 1.29 uA at 0 V to 1.46 uA at 0.6 V,
the tilt of the P-only range. It now changes by 0.3 % or less between 0 V and 0.5 V at
every corner. The full N output is the first cut's at every corner, so gm_fw, gm_fb and
mid-rail keep their bias.

Each cell's G at a fixed bias current (N 0.80 uA at VDD - 0.3 V, P 1.55 uA at 0.3 V;
scratch deck, sqn and sqp alone) shows what the cells add to the devices' own P/N ratio.

======== ============== ============== =========== ==================
corner   G_P at 1.55 uA G_N at 0.80 uA cells' P/N  devices' P/N (plan)
======== ============== ============== =========== ==================
tt       12.88 uS       12.97 uS       0.994       1.009
ss_cold  13.67 uS       13.58 uS       1.007       1.049
ff_hot   11.70 uS       12.13 uS       0.965       0.951
sf       12.95 uS       13.08 uS       0.990       0.949
fs       12.43 uS       12.88 uS       0.965       1.048
======== ============== ============== =========== ==================

The cells follow the devices at tt, ss_cold and ff_hot within 4 %. At sf and fs they do
not: the cells' ratio is 0.990 and 0.965 where the plan's single devices give 0.949 and
1.048, so the two skewed corners come out the other way round. The cells' own figure is the
one the trim has to cover.

The untrimmed plateau (G_P/G_N at code 32, from the trim bench at each corner's own
temperature and supply) now lies between 0.956 (ff_hot, fs) and 1.040 (ss_cold), centred on
0.998 within the corner spread, so the trim's range is left for mismatch. On the extracted
core the same ratio lies between 0.979 (ff_hot) and 1.142 (ss_cold), as the trim table below
shows.

The P trim
----------

The trim scales cmbias's P output after its limiter, dead zone and lift, so the handover
ramp and the P plateau move together. A plain binary DAC in the output mirror (current
linear in the code) cannot give the range with the step: G_P goes as about I^0.6 (0.59 at
ss_cold, 0.65 at ff_hot from sqp alone), and -16 % to +18 % of G_P about code 32 then needs
a current step of at least 1.03 % of the code-32 current, which is 0.92 % of G_P at code 0.

Each leg of the trim is therefore steered, not switched off. A leg whose bit is 1 feeds
bias_p, and a leg whose bit is 0 feeds the diode side of the same mirror. With F fixed output
units and D diode units the output goes as (2F + c) / (2D + 63 - c) in half units, so the
relative step is nearly the same at every code. The mirror has 84.5 fixed output units and
85.5 diode units, which gives (169 + c) / (234 - c). The mirror is built from units of
W 0.42 um, L 20 um, which sit in weak inversion and leave the P copies their headroom. Bit 0
is a string of two units, and so is the half unit on each fixed side. Bits 1 to 5 are 1, 2, 4,
8 and 16 units in parallel, and each bit drives its two steering switches through its own
inverter. A 1:1 mirror needs the full P current at its diode, so the P half's copy into the
output diode is five times the sense diode (10 units), with a 22-unit limiter, five lift
units and five dead-zone units.

At code 32, 102 lvt units feed bias_p. At ff, 70 C their off current would leave about
1.7 nA in an idle P cell, so a bleeder on bias_p takes it up: one nfet_01v8_lvt of W 0.42 um,
L 20 um on the ib diode, drawing 10 nA at ss_cold to 15 nA at ff_hot (scratch deck, with the
first mirror's 107 units). The integrators' P bias is then below 0.001 nA at ff_hot (see the
checks below).

Choosing the fixed units
~~~~~~~~~~~~~~~~~~~~~~~~

The first mirror had 92 diode units and 91 fixed output units, (182 + c) / (247 - c). On the
extracted core it reached -15.8 % to +17.2 % of G_P at ss and -15.7 % to +16.9 % at sf, short
of +18 %, while its largest step was 0.654 % at fs and 0.652 % at ff (trim bench at the
crossings, 27 C and 1.8 V, in the previous round of the crossings document). Fewer fixed units
on both sides widen the range and raise every step by about the same factor, so we worked the
counts out by hand first.

The relative current step at code c is 1/(2F + c) + 1/(2D + 63 - c), about 2/(2D + 31) in
the middle of the code. Code 32 must keep the first mirror's ratio, 214/215 = 0.9955, or the P
plateau moves, and for whole units that means F = D - 1. For 92 and 91 units the current then
spans ln(I(0)/I(32)) = -0.301 and ln(I(63)/I(32)) = +0.291. The largest current step is
0.99 % at code 1, because bit 0's string of two gives 0.96 of a half unit and every odd to
even code step is about 4 % over the mean.

G_P follows the current as I^a. The first mirror's extracted figures give a = 0.568 at sf's
low end and 0.538 at its high end (ln 1.169 / 0.291), and a = 0.654 / 0.99 = 0.66 for the
largest step at fs. sf's +18 % needs ln 1.18 / 0.538 = 0.308 of current range, 1.059 times the
first mirror's, and fs's 0.7 % step allows at most 0.7 / 0.654 = 1.070 times. The hand
estimate for whole units, from these formulas and the first mirror's extracted figures:

============== ============= ================== ================
diode, output  code 32 ratio sf, code 0 and 63  fs, largest step
============== ============= ================== ================
92, 91         0.99553       -15.70 %, +16.91 % 0.654 %
86, 85         0.99527       -16.57 %, +18.01 % 0.695 %
85, 84         0.99522       -16.72 %, +18.21 % 0.702 %
84, 83         0.99517       -16.88 %, +18.41 % 0.709 %
============== ============= ================== ================

One unit moves the factor by about 1.1 %, as much as the whole window, and only 86 and 85
units land inside it, at +18.01 % with nothing to spare. We first ran 84 and 83 units on the
extracted core to check the estimate where the range has room. It gave -16.90 % to +18.36 %
at sf and a largest step of 0.710 % at fs, close to the estimate, so the step failed as
predicted (see the failure notes). The second point showed the exponent a falling a little
further at the high end, which moved 86 and 85 units to +17.97 %. Half units on both sides split the
difference. The estimate from both points put 85.5 and 84.5 units at +18.07 % at sf and
0.699 % at fs, and the runs below agree to 0.01 %.

Both limits now hold, with little to spare: 0.07 % of G_P on the range at sf and 0.001 % on
the step at ff and fs. The fixed units alone cannot give more, because range and step scale
together. The largest step sits at code 1, where bit 0 gives way to bit 1, and bit 0's 4 %
shortfall is what eats the margin. The kit's pfet_01v8_lvt has a model bin at L 20 um only for
W 0.42 um, so bit 0 cannot be widened to make it up.

The trim bench prints G_P (gm_in at 0.3 V) and the P output current I_P at every code at
27 C and 1.8 V, and G_P/G_N at code 32 (G_N at VDD - 0.3 V) both there and at the corner's own
temperature and supply. Every figure below comes from the extracted layout, from runs
``trim`` at each corner of ``signoff/diverserailfilter.toml`` and, for the crossings, of
``crossings/diverserailfilter_crossings.toml``:

============ ======== ========= ========= ========= =========== =========== ========== ==========
corner       G_P(32)  I_P(32)   code 0    code 63   step, least step, most  P/N 27 C   P/N corner
============ ======== ========= ========= ========= =========== =========== ========== ==========
tt           13.87 uS 1.576 uA  -18.14 %  +20.68 %  0.585 %     0.665 %     1.074      1.074
ss_cold      13.78 uS 1.590 uA  -16.81 %  +18.40 %  0.516 %     0.620 %     1.131      1.142
ff_hot       13.59 uS 1.563 uA  -19.14 %  +22.46 %  0.635 %     0.699 %     1.002      0.979
sf           14.17 uS 1.607 uA  -16.67 %  +18.07 %  0.509 %     0.610 %     1.110      1.110
fs           13.07 uS 1.547 uA  -19.03 %  +22.31 %  0.627 %     0.699 %     0.999      0.999
ss_cold_high 13.78 uS 1.590 uA  -16.81 %  +18.40 %  0.516 %     0.620 %     1.131      1.126
sf_cold_low  14.17 uS 1.607 uA  -16.67 %  +18.07 %  0.509 %     0.610 %     1.110      1.122
============ ======== ========= ========= ========= =========== =========== ========== ==========

The range and steps are taken at 27 C and 1.8 V, so they depend on the process alone, and the
crossings repeat the locked corners of their process. Every step is positive, so the trim is
monotonic at every corner. The largest steps are 0.6990 % at ff_hot and 0.6993 % at fs, and
the narrowest range is -16.67 % to +18.07 % at sf. The largest step sits at code 1 everywhere.

Code 32 keeps the P plateau. Against the first mirror on the extracted core, I_P(32) is
1.5903 uA against 1.5910 uA at ss, 1.5626 uA against 1.5634 uA at ff, 1.6073 uA against
1.6081 uA at sf and 1.5467 uA against 1.5475 uA at fs, 0.05 % lower, and G_P(32) is 0.03 %
lower (13.784 uS against 13.788 uS at ss, 13.073 uS against 13.078 uS at fs). The first
mirror's figures are the crossings' trim runs of the previous round and, at fs, a run of this
tree before the change. tt was not run with the first mirror on the extracted core. The diode
now carries its current in 6 % to 7 % fewer units, which by the weak-inversion slope lowers zp
by about 3 mV and takes that much from the P copy's headroom (estimate, not run).

Mismatch of the generator
-------------------------

A delvto sensitivity run of cmbias at tt moves each device by its own Pelgrom sigma
(A_VT from the kit: 5.46 mV um nfet_01v8_lvt, 10.89 mV um pfet_01v8_lvt, 3.36 mV um
nfet_01v8, 5.86 mV um pfet_01v8) and sums the squares (scratch deck, cmbias alone, diode
loads, vref = 0.751 V, with the first P mirror of 92 and 91 units). Identical units in
identical places were moved once and counted by their number. The relative ramp position is
the common mode at which the N output reaches half its full value less the one at which the
P output falls to half its full value.

==================================== ========= ============= ============= =============
device group (units)                 sigma(Vt) full N output full P output relative ramp
==================================== ========= ============= ============= =============
P input pair and level shifter (4)   3.14 mV   0             0.02 %        2.96 mV
N input pair and level shifter (2)   0.86 mV   0             0             1.26 mV
P sense diode (2)                    0.96 mV   0             0.20 %        0.74 mV
P fold sink strings (8)              0.96 mV   0             0.01 %        0.63 mV
pbias copy and diode strings (18)    0.96 mV   0.80 %        0.12 %        0.40 mV
P fold source string (2)             1.65 mV   0             0             0.37 mV
N sense diode and copies (4)         1.93 mV   0.65 %        0             0.42 mV
lift (12)                            1.7 mV    0             0             0.31 mV
N I0 string (2)                      1.17 mV   0             0             0.30 mV
N limiter (8)                        1.92 mV   0.52 %        0             0.25 mV
P limiter (22)                       0.96 mV   0             0.42 %        0.21 mV
N output diode and mirror (22)       1.22 mV   0.83 %        0             0.07 mV
ib diode (10)                        0.96 mV   0.49 %        0.54 %        0.07 mV
P output mirror and trim legs (216)  3.76 mV   0             0.40 %        0.06 mV
all 378 devices                                1.52 %        0.84 %        3.49 mV
==================================== ========= ============= ============= =============

The relative ramp position misses the 2 mV target: 3.49 mV against about 6.4 mV for the
first cut's pairs. Pairs of 150 um2 per P side and 80 um2 per N device with the I0 sources
split into strings gave 1.91 mV, but those pairs make the limiting halves ring (see the
failure notes), so the P pair stays at 24 um2 a side. Both ramps from one pair is the way
left to meet it.

Gain flatness
-------------

gain_flatness is judged with gm_in inside the filter on the ac bench. The trim search inside
the ac bench is not in this tree yet, so these runs are at code 32, untrimmed.

.. list-table:: gain_flatness tries at code 32 (ac bench, schematic, first-cut sqn and sqp)
   :header-rows: 1

   * - try
     - change
     - ss_cold
     - tt
     - ff_hot
   * - 0
     - first cut (vref_in 0.783 V at ss_cold)
     - 6.69 dB
     - not run
     - not run
   * - 1
     - vref_in midway; pairs 40 um2 (N) and 150 um2 (P); dead zones 1.15 and lift 1.27 times
       wider; no trim
     - 0.385 dB
     - not run
     - not run
   * - 2
     - the trim and the five-fold P path (code 32)
     - 0.412 dB
     - not run
     - not run
   * - 3
     - pairs back to 40 um2 and 24 um2 a side; I0 strings; N dead zone W 1.1 um, P dead zone
       five units of W 0.95 um
     - 0.358 dB
     - 0.362 dB
     - not run
   * - 4
     - N limiter 3.6 % wider (restores the first cut's full N output), two more fixed P output
       units, four times the P fold capacitor
     - 0.470 dB
     - not run
     - 1.665 dB

Every figure is the ac bench's gain_dev_db at that corner (runs ``ac`` at ss_cold, tt and
ff_hot). Try 4 brought the full N output back to the first cut's value, so mid-rail keeps
the bias that the noise budget was measured with, and that deepened the handover's dip
against mid-rail at ss_cold to -0.47 dB at 0.675 V, with the P-only range +0.27 dB over
mid-rail. At ss_cold in try 3 the P-only range sits +0.33 dB over mid-rail, untrimmed, and
the handover's dip reaches -0.36 dB at 0.675 V. At tt the largest deviation is -0.36 dB at
VDD, the N cell's rail end, and the handover stays within -0.31 dB and +0.34 dB. At ff_hot
the row is missed twice over: -1.60 dB at 1.89 V, the N cell's rail end (sqn), and a notch
of -1.66 dB at 0.775 V inside the handover. gm_r2r alone at ff_hot with vref at 0.832 V
shows the notch as a fall of gm from 11.7 uS to 10.1 uS between 0.75 V and 0.774 V and a
jump back to 11.7 uS at 0.775 V, while the generator's outputs are smooth there (N output
0.04 uA to 0.05 uA, P output 1.26 uA to 1.21 uA; scratch decks). The sum at 0.774 V is about
what the P cell alone gives at that bias, so the N cell appears to give no gm at 0.04 uA
until it snaps on. The notch then belongs to the N cell's low-bias state rather than to the
ramps, and a faster start of the N ramp would only move it.

The N cell's low-bias state was its off-state clamp, which held the cell off up to 166 nA at
ff, 70 C (see "sqn's off-state clamp held the N cell off up to 166 nA of bias"). With the
clamps of both cells mended, the dead zones were refitted on the extracted core: the N dead
zone is now W 0.95 um (0.035 uA) and the P dead zone units W 1 um. The figures and the fit are
in "Attempts on missed rows", section gain_flatness, attempts 6 and 7.

Checks on the rest of the filter
--------------------------------

.. list-table:: Checks on the rest of the filter (schematic)
   :header-rows: 1

   * - check
     - figure
     - run
   * - integrators' P bias (R2, R17), below 1 nA
     - 4.5e-6 nA at tt, 1.1e-6 nA at ss_cold, 6.1e-4 nA at ff_hot (vcm = VDD/2, vref_int =
       0.3 VDD)
     - review bench's deck, scratch copy
   * - supply current
     - 62.1 uA at tt (first cut 58 uA), limit 80 uA
     - ``idd`` at tt
   * - input noise
     - 299.3 uVrms at ff_hot, limit 300 uVrms
     - ``noise`` at ff_hot
   * - loop stability
     - 7.0 % overshoot at tt, limit 20 %
     - ``loops`` at tt
   * - CMFB phase margin
     - 74.2 deg and 72.3 deg, limit 50 deg
     - ``cmfb`` at tt
   * - start-up
     - 28.5 us to settle (limit 100 us), common mode within 2.9 mV, gain within 0.11 dB
     - ``startup`` at tt
   * - generator step
     - no sustained ringing at tt, ss_cold and ff_hot; the P output settles to 1 % within 11 us
       and the N output within 16 us
     - scratch deck, cmbias alone

The supply current is largest at an input common mode of 0 V (62.1 uA against 51.6 uA at
VDD/2 and at VDD), where gm_in's P half is on and its five-fold P path draws its current.
The P replica of vref_in adds 2 uA at every common mode.
