Generator halves oscillate when their limiter takes over
========================================================

The first netlist of cmbias had no capacitor on either level-shifter loop. In
a design-time scratch deck (not kept) at tt (schematic netlist without the two loop
capacitors, vcm = 1.8 V, vref = 0.75 V, bias_n on a PMOS diode) the N output never settled. It
swung between 0.71 uA and 0.93 uA with a period near 1 us, and the N source node moved between
0.10 V and 0.39 V. The P half did the same at vcm = 0 V (1.52 uA to 1.70 uA).

When a half limits, its input device sits in triode and ties the shared source node to the
gate of the sense diode and its copies, so the source node carries those gates and the
limiter's drain. That node, meant to be fast, then sat close to the level-shifter drain, which
only had the gate of the loop sink on it, and the two-pole loop rang into a limit cycle.

The fix makes the high-impedance node of each loop the dominant pole with a MOS capacitor:
25 um2 on the N shifter drain (PMOS to vdd) and 36 um2 on the P fold node (NMOS to vss). The
step run in a design-time scratch deck (not kept) (vcm steps from 0 V to 1.8 V, diode loads) settles
to 1 % within 1.5 us at tt, ss_cold and ff_hot. A quarter of that area still oscillated at
vcm = 0 V, so the margin is about a factor of four.
