Sinks and output mirrors dominate the noise of sqn
==================================================

a design-time scratch deck (not kept) (tt, schematic netlist, 0.8 uA, vcm 1.0 V)
gives 165 uVrms input-referred from 100 Hz to 1 MHz for the cell alone. M1 to M4 make up
only 42 % of that in rms terms. The largest contributors are the NMOS output mirrors (1 um by
2 um, flicker noise from their small area), the sensor bias sinks M13 and M14, and the fold
sinks M11 and M12, whose noise goes straight into the level-shifter current. Each of these
is about as noisy as one input device.

This is not fixed in the first cut. Larger and longer NMOS mirrors (with the cascodes
keeping the output resistance) and smaller fold and sensor bias currents on long devices are
the obvious moves. They trade against the sensor-node bandwidth described in
"Long sensors and mirrors make the square-law cells slow".
