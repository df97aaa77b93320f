The relative ramp offset stays above 2 mV
=========================================

With the input pairs sized for the relative ramp offset (40 um2 per N device, 150 um2 per P
device side), the delvto sensitivity run at tt gave 2.54 mV sigma of relative ramp
position against the 2 mV target (each device moved by its own Pelgrom sigma, scratch deck,
not kept, cmbias alone, schematic). The largest term, 1.22 mV, came from the fold sink of
two units, not from a pair. The P level shifter carries the fold sink's current less the
fold source's (186 nA less 134 nA at tt), so a 1 % error in the sink moves I0 of the P half
by 3.6 %.

The fold sink became four strings of two units, which keeps its current and doubles its area
per unit of current, and the fold source and the N half's I0 source became strings of two
devices of twice the width. With the N pair at 80 um2 per device the same run gave 1.91 mV.
The strings shift both ramps by 3.7 mV in the same direction, which leaves their relative
position as it was.

Those pairs did not survive the step run, though (see the note on the ringing of wide
pairs). With the pairs the generator now has (40 um2 per N device, 24 um2 per P side) the
relative offset is above the target again; its figure is in the sensitivity table of the
bias generator document. Both ramps from one pair is the remaining way to meet it.
