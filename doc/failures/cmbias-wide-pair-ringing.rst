Wide input pairs make the limiting halves ring
==============================================

A step run of the generator alone (vcm stepped 0 V, VDD, 0 V, vref; diode loads; tt;
design-time scratch deck, not kept, schematic) showed that the pairs sized for the ramp
offset (80 um2 per N device, 150 um2 per P side) keep both halves oscillating once they
limit: 0.75 uA to 0.79 uA on the N output at vcm = VDD and 1.47 uA to 1.62 uA on the P
output at vcm = 0 V, with a period of about 4 us. The first cut's cell settled in the
same deck.

When a half limits, its input device is in triode and joins the source node to the sense
node and, through the sense diode, to the limiter node, so the level-shifter loop drives
all of that capacitance with the level shifter's small gm. The wide pair and the five-fold
copy of the trimmed P path add several picofarads there. Four and eight times the MOS
capacitor on the P fold node did not stop the P side, which points at that node and not
at the loop's dominant pole.

The generator now has 40 um2 per N device with four times the N shifter-drain capacitor,
and twice the first width on the P side (24 um2 per side). At ss_cold the P side still rang
without decay (1.48 uA to 1.63 uA) with the five-fold P copy of the trim, until the MOS
capacitor on the P fold node was made four times larger. In the same step run the P output
now settles to 1 % within 11 us and the N output within 16 us at tt, ss_cold and ff_hot. A
slow drift of about 1.2 % over 10 us remains on the N output after the step to VDD, which
the first cut did not show; its cause was not found in the time available. The ramp offset
target is then missed (see the note on the relative ramp offset).
