The CMFB balances 26 mV below vcm
=================================

With the P cell's off state fixed, the startup bench at tt still ended with both integrator
common modes about 26 mV below vcmo (1.054 V and 1.055 V against 1.080 V). The operating
point of the same circuit (a design-time scratch deck, not kept, tt, schematic
netlist) gives the same figures, so this is a static offset of the CMFB and not slow settling.

The loop balances when the injection equals the fixed sink. In the first cmfb the tails were
W = 1 um copies of a W = 2 um diode, and the injection devices were W = 2 um copies of a
W = 1 um diode. The narrow-width Vt shift made each tail carry 0.44 uA instead of 0.51 uA
and each injection device 1.87 times its diode current instead of 2 times. At vcm the
injection was therefore 0.82 uA against a 1.04 uA sink, and the sense pairs had to move
26 mV off balance to make up the difference.

Every mirror in cmfb is now built of unit devices: the diode, the fixed sinks and the
injection devices are two units each, and the tails are one unit. The common modes now
end 3.9 mV below vcmo at tt, 4.8 mV at ss_cold and 2.6 mV at ff_hot (sign-off startup bench,
schematic netlist). The loop gain rises a little, and the phase margins in the cmfb bench at
tt go from 78.8 deg to 74.3 deg (node 1) and from 77.1 deg to 72.4 deg (node 2 unloaded).
