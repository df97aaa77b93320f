Trim search as one DC sweep
===========================

The P trim search costs about one minute of every ac, thd and gm run, because each of its
nine measurements is an operating point of the whole filter from scratch. We tried to read G_P
at all 64 codes in one DC sweep instead (the tester's five DC steps nested inside a sweep of
the code, with the code turned into the six ptrim levels by B sources), so that each point
would start from the one before.

It was slower. At an input common mode of 0.3 V every point of the sweep failed plain Newton
iteration from its neighbour, and ngspice fell back to gmin stepping point by point, about six
seconds each (whole filter, extracted core, tt, 27 C, 1.8 V). gm_r2r alone does the same at
0.3 V and converges point to point at 1.5 V. At 0.3 V sqn's bias is zero, so every node of the
cell (the sensors, the level shifters, the copies and their cascode bias) sits on leakage
alone. Raising gmin to 1e-10 or 1e-9 S, a shunt of 1e10 ohm on every node and 300 iterations a
point did not change it.

The search stays a sequence of operating points. The fix that would let it (and every other
operating point) converge from a neighbouring solution is an off state in which a device holds
every node of the idle cell, in sqn, sqp and cmbias alike. It has not been built.
