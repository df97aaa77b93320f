Test steps not settled after a common-mode change under mismatch
================================================================

The first cut held every DC step for 3 us and required the pad current difference to move less
than 2 nA between the last two quarters of a step. In a sign-off run of the bench at tt with
its five mismatch samples, tt passed (5.05 % prediction error) but 4 of the samples failed, the
worst by 97.6 nA. In those samples the first step after the move from mid-rail to 0.3 V or to
VDD - 0.3 V jumped by several hundred nA about 1.5 us after the change and then crept for
microseconds, and at those two common modes every later step kept a tail of about 1.5 us
and 0.5 % of its current.

The slow part is inside the input transconductor, since the pads are held. We did not trace
the node. It appears only away from mid-rail, where the mid-rail steps settle within a few
hundred ns in every sample, so the bias generator, which moves current between the N and P cells
with the common mode, is the first suspect. The tail at the outer common modes is nearly the
same in every step there, so it hardly moves the slope.

The fix is a 6 us dwell at each new common mode, 4 us steps, and a settling check on what the
bench uses. G is fitted from the last quarter of the steps and again from the quarter before,
and the two must agree within 0.5 %, a sixteenth of the prediction limit. At tt they agree
within 0.011 %. At ff_hot the steps at VDD - 0.3 V still creep by about 15 nA over 2.5 us and
then jump back by 5 nA, which moves G there by 0.16 %, so a tighter bound would fail the bench
at that corner on a figure the prediction does not use.

With the drawn core extracted, the 4 us steps were no longer enough. In a sign-off run of the
whole configuration, G from the last quarter of the steps and from the quarter before differed
by 1.09 % at ff_hot and 0.9 % at ss_cold, and the bench stopped on its own check there. The
extraction adds the wiring capacitance to the bias generator's slow nodes. The steps are now
8 us long, and the two quarters agree within 0.04 % at ss_cold and 0.06 % at ff_hot
(`signoff sim signoff/diverserailfilter.toml testmode` at each corner, extracted core), where
the prediction errors are 7.13 % and 7.61 %.
