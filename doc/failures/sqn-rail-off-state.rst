The level-shifter detector does not see a starved N cell at a rail input
=========================================================================

The first off-state clamp for sqn copied the one in sqp: a regular-Vt PMOS on d3 (and on d4)
that turns on when a starved level shifter pulls its drain down to the source node, and an
NMOS clamp on each loop gate. In a design-time scratch deck, not kept (tt, schematic netlist, sqn
alone, outputs held at 0.9 V) inp falls from 0.9 V to 0 V at 20 us while the bias current is
removed. The clamp never fired. d3 and d4 both rose to about 1.5 V, and 40 us after the bias
had gone the cell still drew 3.7 uA with 0.26 uA of differential output current.

When inp falls, M4 turns off, all of M6's current goes through M8, and the loop drives g10
towards vdd before the bias disappears. M10 then holds s2 near vss and M2, whose gate is on
inn at mid-rail, conducts into its sensor. Neither level shifter is starved in the sense that
sqp's detector needs: M4 is off because its gate is at the rail, and M3 is off because g9
decays and s1 follows inn. So neither drain falls.

The clamp now watches the bias itself. Without bias nb falls to vss and vcp rises towards vdd,
so a regular-Vt PMOS from vcp with its gate on nb charges a shared clamp gate that drives both
NMOS clamps. In the same run the supply current is under 10 nA and the output current under
1 nA within 40 us of the bias going. It is slower than the sqp clamp because vcp rises only as
fast as the leakage of its diode charges its decoupling capacitor.

With full bias the detector sees 0.26 V of Vsg at tt and 0.50 V at ff_hot, a weak NMOS copy of
nb holds the clamp gate within 2 uV of vss, and each clamp leaks under 2 pA
(a design-time scratch deck (not kept) and its corner copies, schematic netlist). At ff_hot the
clamp already fires at 0.02 uA of bias, where the cell gives about 5 % of its full G.

sqp's detector probably has the same blind spot with one input at vdd, which the startup bench
does not exercise.
