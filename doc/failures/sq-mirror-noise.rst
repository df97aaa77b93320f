Sinks and output mirrors dominate the noise of sqn
==================================================

a design-time scratch deck (not kept) (tt, schematic netlist, 0.8 uA, vcm 1.0 V)
gives 165 uVrms input-referred from 100 Hz to 1 MHz for the cell alone. M1 to M4 make up
only 42 % of that in rms terms. The largest contributors are the NMOS output mirrors (1 um by
2 um, flicker noise from their small area), the sensor bias sinks M13 and M14, and the fold
sinks M11 and M12, whose noise goes straight into the level-shifter current. Each of these
is about as noisy as one input device.

A breakdown of the whole filter's noise showed that, once the mirrors are long, the noise is
thermal, so each device's share follows its gm. The fix lowers the gm of every non-input
device: the NMOS output mirrors of sqn and outcopy went from W/L = 1/2 to 1/8, the fold and
sensor sinks from 2/4 to 1/16 at 0.116 uA instead of 0.43 uA, and the cascode bias diodes got
longer. The noise bench then gave 282 uVrms at tt, 288 at ss_cold and 299 at ff_hot
(schematic), against 403 to 418 uVrms before. The price is a slower cell (-2.6 deg of phase at
250 kHz instead of -1.8 deg) and less headroom at vcm = VDD, where gm now drops 4.1 % (gm
bench at tt).
