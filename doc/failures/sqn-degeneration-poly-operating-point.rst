Poly degeneration resistors stop the thd bench at its first operating point
===========================================================================

The first state of the degenerated sensors put a res_high_po of 0.35 um by 20 um (about
21 kohm) between vdd and the source of each of sqn's sensors and copies, and of outcopy's four
N copies. The testmode, loops and noise benches ran on it (schematic, see
"Attempts on missed rows", attempt 5 under test_mode_prediction_mismatch), but the thd bench
at tt (``signoff sim`` with a copy of signoff/diverserailfilter.toml that has no ``[[cell]]``
layout keys, ``thd --corner tt --samples 0``) gave no figure. The operating point of the trim
search's first AC point (test mode, vcmin at 1.5 V) failed in dynamic gmin, true gmin and
source stepping, and the transient operating point then stopped with "timestep too small",
reporting a singular matrix at the drain of gm_in's P-cell device MNC2.

The same bench on main's cells also fails every stepping method at that point, but its
transient operating point converges, and the run ends normally (-44.18 dB at tt). With the
resistors it does not. We did not isolate the cause further. The resistors add ten nodes and
the kit subcircuit's parasitic capacitors at a point where gm_in's P cell has no bias.

The degeneration was moved to triode pfets of the same resistance (pfet_01v8, 1 um by 1.2 um,
gate on vss), which the thd bench solves in the same way as main's cells (-43.36 dB at tt).
The triode device also fits the MOS-only device table of layout/core.tcl. The fix is partial.
Over 5 samples at tt the triode state fails in the same way in sample 3 (same point, same
singular node), while on the extracted core the nominal run and all 5 samples converged. The
bench's first operating point is marginal, and it has leaned on the transient fallback since
before this attempt, which "Notes on signoff, ngspice and the kits" counts as a fault of the
circuit or the deck. A .nodeset for gm_in's unbiased P cell at that point is the next thing to
try.
