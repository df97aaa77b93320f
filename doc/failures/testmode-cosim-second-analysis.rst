Controller dead in the second analysis of one ngspice run
==========================================================

The first testmode bench ran the normal-mode AC sweep and then the test-mode transient in one
ngspice process, so that both would share one mismatch draw. At tt
(a design-time scratch deck (not kept)) the AC sweep was fine, but in the transient
test_en stayed at 0 V through the whole key frame, and the bench stopped with "test mode was
not entered". The log held "This VVP simulation has already run and can not be reused" and a
d_cosim warning of 3/0 mismatched inputs, while ngspice still exited with 0.

The cause is that d_cosim starts Icarus once per ngspice process. After the first analysis the
controller no longer runs, and its bridge output stays low.

The fix is two ngspice runs of exactly the same circuit text, one with the AC control block and
one with the transient. With the same seed both draw the same mismatch (the operating points of
the two decks of mismatch sample 1 agree to every printed digit). The bench also treats both
log messages as a failed run.
