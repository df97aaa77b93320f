Wide lvt output mirrors leak past the dead zone at ff, 70 C
===========================================================

The dead zone pulls the gate of each output mirror to its rail, so a small share should give
no current at all. With the P output made of eleven pfet_01v8_lvt units of W 1 um and L 4 um,
the sweep in a design-time scratch deck (not kept) at ff_hot (vref = 0.70 V, vcm = VDD/2) still put
2.6 nA into bias_p, over the 1 nA limit. That is the off current of a wide lvt device at 0 V
gate drive and 70 C.

Regular-Vt output pairs cut the leakage but do not fit at ss_cold. The P output diode then
took 1.07 V, the output copy under it was left with 17 mV, and the P output at vcm = 0 V fell
from 1.49 uA to 0.80 uA (same sweep, ss_cold, vref = 0.72 V).

The fix keeps lvt devices and runs them at a small W/L: units of W 0.5 um and L 8 um, six for
the P output and three for the N output. The higher gate drive at full current gives a larger
on/off ratio. In a design-time scratch deck (not kept) (schematic netlist,
ff_hot, vref = 0.70 V) the P output at vcm = VDD/2 is now 0.37 nA.

The output mirrors were later rebuilt from longer units to cut their mismatch (see the note on
the spread of the full-bias currents): 13 units of W 0.5 um and L 20 um for the P output and 14
units of W 1 um and L 20 um for the N output. The P output's total W/L is a little lower than
before, and a scratch deck (``leak.sp``, schematic netlist, ff_hot, vref = 0.567 V, vcm = VDD/2)
gives 0.29 nA into bias_p, against 0.33 nA for the six-unit version in the same deck.
