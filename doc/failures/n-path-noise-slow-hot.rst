The input noise is over its limit at mid-rail at ss, 70 C, 1.71 V
==================================================================

The noise limit of 300 uVrms holds over the whole supply and temperature range. The noise bench
ran at the locked corners, whose slow corner is cold, and at mid-rail every one of them met it.
At ss with high R and C, 1.71 V and 70 C, where the integrators' G and so the cutoff are the
lowest of the ranges, the mid-rail figure is over the limit although only N cells carry the
signal there. The row input_noise_ss_hot keeps that figure from the same run as
input_noise_over_cm_ss_hot, so the bench shows this miss apart from the P cell's.

Cause. A noise analysis with the contribution of every device (a design-time scratch copy of
the noise bench's mid-rail point on the extracted core, code 32, not kept), made before the
CMFB change below, gives 413.7 uVrms,
of which gm_fw gives 320.9 uVrms, gm_in and gm_fb 141.8 and 141.6 uVrms, the output CMFB
141.5 uVrms, the node-1 CMFB 66.7 uVrms and outcopy 55.3 uVrms, all input-referred; every P
cell gives under 1 uVrms. Referred to the output the N cells of gm_in and gm_fb weigh as much
as gm_fw's, but the row is input-referred up to 1 MHz, five times the cutoff, and gm_fw's noise,
injected at node 2, reaches the input weighted by f C1 / G, so it leads there. In each N cell the
input quad gives about 39 % of the power and the mirrors, sensors and level-shifter branch the
rest; those devices run near weak inversion, with a gm several times the cell's G.

Neither a larger bias nor a larger C helps by itself. C1 and C2 went up by 11 % to centre the
cutoff in its window (doc/failures/cutoff-centring.rst), which raised this figure by 7 %. Three
recorded attempts (doc/attempts.rst, input_noise_ss_hot) did not meet it: a 1.5 times larger
bias, with C1 and C2 brought along to keep the cutoff, gave 412.7 uVrms for 16 uA more, and
sqn's level-shifter branch at twice the current made it worse. The CMFBs' NMOS sinks, their
diode and tails are now 16 um long instead of 4 um, for a lower gm at the same current, which
takes the figure from 410.3 to 395.4 uVrms (``signoff sim`` of the noise bench's mid-rail
point, extracted core); longer PMOS as well would have gained a little more but cost the CMFB
loops 35 deg of phase margin.

The weight of the node-2 noise is (s C1 + G_d) / (G_in G_fw) for the damping G_d, and changing
the damping meets the row. With outcopy's copies at half width (G_d = G/2), C1 at half its
total and C2 at twice, that noise counts a quarter in power, and the noise bench gave
283.6 uVrms here and 209 to 224 uVrms at the locked corners (``signoff sim``, extracted core).
It was not adopted. The testmode bench then needs the damping ratio in its prediction, and once
the prediction is centred one of the five mismatch samples at tt reads 13.6 %: on that die the
cutoff is 10 % under nominal while the test G is 2 % over. The shipped prediction sits about
6 % low at tt, which hides the same die's error (6.98 %). The spread of G_in against the
integrators' G has to come down before the damping can change ("Attempts on missed rows",
input_noise_ss_hot, attempt 5). The row stays in ``signoff/pending``.
