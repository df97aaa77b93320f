Controller flops stay unknown when reset is held from power-up
===============================================================

The first controller cleared its flops in ``always_ff @(posedge sclk or negedge rst_n)``
processes driven straight from the rst_n port. In the d_cosim run
a design-time scratch deck (not kept) at tt (RTL in Icarus, bridges in ngspice, rst_n low
from time zero and released at 1 us, key frame with its stop at 8.2 us), test_en went from 0 V
to the bridge's undefined level (0.9 V) at the release, 1.006 us, and stayed there through the
stop, so the key never entered test mode. In the whole filter this would half-open both
switches after the first release.

The cause is that d_cosim writes 0 on every Icarus input before any process has started, and
the rst_n pad then never changes, so no negedge ever reaches the flops and they stay X. A
testbench that sets rst_n in a declaration initializer shows the same thing, while one that
assigns it in an initial block passes by luck of the scheduling order.

The fix is a copy of rst_n made in ``always_comb``, which the language runs once at time zero
after every other process has started, so the flops see a real edge. It is only a wire in
synthesis. The self-checking testbench now starts with rst_n low from a declaration
initializer. The same frame in a design-time scratch deck (not kept) now gives test_en = 0 V
before the stop, VDD from 8.206 us, and 0 V again 6 ns after rst_n falls at 10 us, and the
ss_cold and ff_hot decks beside it give the same times.
