Dead zone and lift fits that did not hold over the corners
==========================================================

With the steep ramps the handover at ss_cold showed two bumps in gm, +6 % where the N half
starts and +9 % where the P half ends, and a 4 % dip between them (gm_r2r with vref on the
replica value, 10 mV steps, design-time scratch deck, not kept, schematic). A bump appears
where one cell is still at nearly full share and the other already carries a few percent,
because a cell at a small share sits in weak inversion and gives more gm per current.

Larger dead zones cut those tails, but 1.5 and 2 times the first widths dug a 20 %
(-2.0 dB) hole at ss_cold. 1.15 times the widths with a 1.27 times larger lift gave
-0.47 dB to +0.37 dB there, and a larger lift width alone changed nothing, because the lift
into the P output is limited by the P side's half copy, not by its own width.

After the trim was added, three half copies instead of two (more lift on the P side) made
ss_cold flat (-0.08 dB to +0.33 dB) but overshot by +0.50 dB at tt, +0.71 dB at ff_hot and
+0.75 dB at sf. The design keeps two half copies with the N dead zone at W 1.1 um and the
P dead zone at five units of W 0.95 um, which gave -0.42 dB to +0.33 dB at ss_cold,
-0.21 dB to +0.43 dB at tt and -0.48 dB to +0.53 dB at ff_hot in the same deck, the P
plateau being untrimmed in all three. The pairs were narrowed afterwards (see the note on
the ringing of wide pairs); the bias generator document keeps the ac bench's figures of
the cell as it now stands.
