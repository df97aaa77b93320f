Long sensors and mirrors make the square-law cells slow
=======================================================

The first working sqn used 6 um by 8 um PMOS sensors and copies and 2 um by 8 um NMOS output
mirrors, chosen for output resistance and matching. a design-time scratch deck (not kept) at tt
(schematic netlist, 0.8 uA, vcm 1.0 V) read a transconductance phase of -11.6 degrees at
250 kHz and -44 degrees at 1 MHz, which would move the filter's Q far from 0.707.

The flipped-follower sensor settles at its own gm over the gate capacitance of the sensor
node. With three 48 um2 gates on it (five once outcopy is attached) that is about 1 MHz.

We now use 4 um by 2 um sensors and copies, 1 um by 2 um NMOS mirrors, and get the output
resistance back from cascodes: a PMOS cascode on each copy with its gate on vcp, so the copy
sees the sensor's own Vsd, and a low-voltage cascode NMOS mirror. The same run now reads
-1.75 degrees at 250 kHz and -7.0 degrees at 1 MHz at 0.8 uA (-4.6 and -18 degrees at
0.2 uA). About half of the remaining lag is the level-shifter loop, which carries half of
the signal because the shared source node has to follow the opposite input.
