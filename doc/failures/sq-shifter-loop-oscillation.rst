Level-shifter loop of sqn oscillates without compensation
=========================================================

The first sqn schematic had nothing on the gates of the shunt sinks M9 and M10. In
a design-time scratch deck (not kept) at tt (schematic netlist, I_N = 0.8 uA, both inputs at
1.0 V, outputs held at 0.9 V) the cell never reached a steady state. The shunt gate swung
0.30 Vpp, the level-shifter drain 1.16 Vpp and the output currents about +-100 nA, with a
period near 30 ns.

The loop runs from the shunt gate through M9, the shared source node, M3 and the fold device
M7 back to the shunt gate. The shared source node is a pole near 20 MHz (the input pair's
gm of 13 uS on about 100 fF of gate capacitance), and the weak-inversion shunt sink put the
loop's unity gain well above it.

A PMOS gate capacitor on each shunt gate (pfet_01v8_lvt, 4 um by 4 um, to vdd) makes that
node the dominant pole, and a second one decouples the cascode bias vcp, which the moving
source nodes had dragged by 0.3 Vpp. With them the 50 mV differential step in
a design-time scratch deck (not kept) overshoots 8.4 % at 0.8 uA and 3.9 % at 0.2 uA. A 3 um by
3 um capacitor gave 16 %, so we kept the larger one. The P cell uses the same sizes on NMOS
gates and overshoots 4.4 % (1.6 uA) to 6.3 % (0.4 uA).
