The P cell stays on after its bias is removed
=============================================

In the startup bench at tt (schematic netlist) node 1's common mode fell to 0.65 V at 20 us,
just after the supply ramp, and then crept up: 0.99 V at 50 us, 1.02 V at 100 us and 1.04 V
at 250 us. Sign-off gave settle_us = 100.06. Node 2 settled within 20 us. A design-time scratch deck (not kept),
which saves the drain current of every output device on
node 1, shows gm_in's P cell sinking a net 2.7 uA from node 1 at 12 us, 0.93 uA at 50 us,
0.54 uA at 100 us and 0.22 uA at 250 us. Only its NMOS output legs conducted, while its PMOS
legs carried under 3 nA.

During the ramp vcm_in sits below vref_in, so the bias generator legitimately turns gm_in's
P cell on. Once the inputs pass mid-rail the dead zone sets bias_p to zero, and every current
inside the P cell goes with it, including M11 and M12, which are the only devices that can
pull the source-device gates g9 and g10 back to VDD. The gates hold their last voltage, and
M9 and M10 keep feeding the input pair. M3 and M4 are starved, so the current goes through
M1 and M2 into the sensors, whose gates stay up. The cascode bias vcp rises by 0.2 V within
3 us and cuts the PMOS output legs, but vcn decays only through the subthreshold
current of its long regular-Vt diode. The NMOS legs therefore sink the sensor current from
both sides of node 1. The decay follows the leakage of the floating gates, hence the creep.
Forcing bias_p to 0 V at 12 us (design-time scratch deck, not kept) changed nothing, while forcing g9 and g10 to
VDD (design-time scratch deck, not kept) or sp1 and sp2 to 0 V (design-time scratch deck, not kept) removed the creep, with the common mode
within 20 mV of its final value by 15 us.

The fix is a clamp on each source-device gate in sqp. A starved level shifter lets d3 or d4
rise to the source node, far above the 0.19 V to 0.31 V that it takes in regulation at the three
corners (DC sweep of gm_r2r in a design-time scratch deck, not kept). A regular-Vt NMOS on d3 (or d4)
then pulls down a node that a weak PMOS mirror of pb otherwise holds at VDD, and that node
turns on a PMOS from VDD to g9 (or g10). With bias present the clamp node stays within 4 mV
of VDD and the clamp carries fA. In the sign-off
startup bench at tt (schematic netlist) settling now takes 11.38 us, 10.85 us at ff_hot and
11.82 us at ss_cold. The N cell has the same off state when its bias is removed at a low
input common mode, which the startup bench does not exercise.
