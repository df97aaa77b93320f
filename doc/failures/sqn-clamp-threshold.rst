sqn's off-state clamp held the N cell off up to 166 nA of bias
===============================================================

The notch that gain_flatness showed just under vref_in, 4.2 dB deep at ff_hot and 2.1 dB at
fs, was sqn's own off-state clamp. Its detector compared MSD, a regular-Vt PMOS from vcp with
its gate on nb, against MSW, a weak copy of nb (a twenty-fourth of the bias). MSD's current
hardly falls as the bias rises, because vcp and nb move together, while MSW's falls with the
bias. A DC sweep of the bias on the extracted sqn (a design-time scratch deck, not kept;
inputs at 0.77 V, outputs held at 0.6 VDD) showed the clamp gate k at 1.33 V up to 160 nA at
ff, 70 C and 1.89 V, and the cell giving no G at all until k fell at 166 nA, where G jumped
to 40 % of its full value. At tt the clamp let go near 25 nA and at ss, 0 C near 3 nA. In the
handover cmbias ramps the N bias up from zero, so the N cell switched on late and all at once.
The old note on the clamp put its threshold at 0.02 uA at ff_hot, which this sweep does not
confirm.

The detector is now weighted the other way. MSD is two devices of W 0.42 um and L 10 um in
series, and MSW is W 16 um, L 0.5 um, a copy of a small diode MNK (W 0.42 um, L 1 um) that
MBK feeds with a quarter of the bias straight from bias_n. The same sweep puts the threshold
at 3.2 nA at ff, 70 C, 2.0 nA at fs, 70 C and 1.71 V, 0.8 nA at tt and 0.2 nA at ss, 0 C,
where the cell gives about 1 % of its full G. MSW as a copy of nb gave the same thresholds,
but nb carries about 2.4 pF of long mirror gates and discharges through a diode, so without
bias the clamp needed well over a millisecond to fire at ss. MNK's node is small and bias_n
discharges about twenty times faster for its current.

Off state, inputs as in the cells bench (inp to 0 V, bias removed at 20 us), supply current
of the extracted sqn (scratch deck):

========= ================== ============= ===============
corner    detector           at 200 us     at 1 ms
========= ================== ============= ===============
sf        before             0.7 nA        below 1 nA
sf        now                5.4 nA        below 1 nA
ss, 0 C   before             2.14 uA       1.0 nA
ss, 0 C   now                2.15 uA       1.3 nA
========= ================== ============= ===============

The cells bench's off test had a 100 Mohm resistor from the N bias node to ground, which left
about 13 nA of bias after the current source stopped. At ss_cold and sf that is above the
clamp's threshold, so the cell rightly stayed on and the bench read 3.60 uA and 5.04 uA. The
resistor is gone, and the bench now also reads the supply current 1 ms after the bias goes.

The same in sqp
---------------

With sqn mended, the gain at ff_hot rose to +0.6 dB near the top of the handover and then
stepped down. sqp's bias detectors, MSD3 and MSD4 on a diode above vcn, fight the pull-ups
MSU1 and MSU2, copies of pb. With MSU at W 0.42 um, L 4 um the extracted sqp gave no G below
30 to 50 nA of bias at ff, 70 C and below 5 to 10 nA at tt (the same kind of DC sweep, inputs
at 0.88 V and 0.80 V), so the P cell's tail ended in a step. MSU1 and MSU2 are now W 2 um,
L 1 um, and the cell gives G down to 5 to 10 nA at ff, 70 C. W 4 um, L 0.5 um went further
(0.5 nA), but then the pull-ups' own leakage held k1 and k2 up without bias at ff, 70 C and
the off cell drew 105 nA 1 ms after the bias had gone, against 12 nA now. At ss, 0 C the off
cell is down to 3 nA within 200 us either way.

Where the new devices went
--------------------------

MSD2 first went next to MSD in the top row and MBK into the bias well of the sensor row. That
widened the sensor row, moved MS1 and MS2 outwards and added 1.4 fF to d1 and d2. The loops
bench at tt then read 20.06 % overshoot at VDD - 0.3 V (limit 20 %) and the testmode bench at
sf 8.007 % (limit 8 %), against 19.36 % and 7.95 % before. A wider loop capacitor (MK1 and MK2
at 5 um) brought the overshoot to 15.07 % but took the test-mode prediction at sf to 8.57 %,
because the level-shifter loop then lags more at the cutoff. Moving all three PMOS of the
detector into a row of their own brought d1 and d2 back but left MK1 and MK2 in a shorter top
row, which added 1.2 fF to g9 and g10 (19.74 % at tt, and 20.07 % and 20.11 % at the ff, 0 C
crossings). MSD now keeps its old place in the top row, MSD2 and MBK have a row of their own
under the vcn row, and every loop node is within 1 fF of its old wiring. The loops bench
then reads 13.61 % to 19.24 % over the five corners and the testmode bench 7.97 % at sf
(``signoff sim signoff/diverserailfilter.toml loops --samples 0`` and ``testmode``,
extracted).
