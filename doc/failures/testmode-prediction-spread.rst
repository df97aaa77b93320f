The test-mode prediction meets its mismatch row on its own samples only
=======================================================================

test_mode_prediction_mismatch is met: over the testmode bench's five samples at tt the worst
error is 6.98 % against a limit of 8 %. Copies of the bench's two decks run with seeds 1 to 19
(signoff's samples are seeds 1 to 5; scratch, extracted core) give a mean error of -5.76 % and
a sigma of 4.60 %, and five of the 19 draws miss the limit, none of them among the five
samples. The row's margin comes from where its seeds fall, not from the design.

Cause. The prediction takes G_in from the test and the cutoff follows gm_fw, gm_fb and the
damping copy G_d. A fit of each node's equation to the complex AC response of the same runs
gives a sigma of 4.73 % for the simulated cutoff over G_in, of which G_in / sqrt(G_fw G_fb)
gives 3.33 % and G_d / G_fw, which sets Q, 2.50 %. Each transconductor's G has a sigma of
2.82 % on the schematic, 73 % of its variance from sqn's sensors MS1 and MS2 and their four
copies (6 um by 1 um pfets), and the top level's 2 um by 4 um bias copies add 1.2 % per cell.
The nominal prediction sits 6 % under the simulated cutoff, which hides the draws whose
cutoff is low (sample 3: cutoff 10 % under nominal, gm_fb 7.5 % under, G_in 1.8 % over), and
a damping of G/2, whose prediction can be centred, then shows sample 3 at 13.6 %.

Fix. Not made yet. Four times the area of the sensors and copies (12 um by 2 um in sqn and in
outcopy) with sqn's MB and the top level's bias mirrors four times larger takes the sigma to
3.1 % (schematic, 19 draws), enough for a centred prediction. It doubles G's excess phase, and
the cutoff rises 7 % over its prediction (10 % at tt), so the sensor loop has to be made
faster before sqn is drawn with it ("Attempts on missed rows", input_noise_ss_hot, "What the
prediction's spread is made of"). Drawn with the damping of G/2, faster followers and a
damping fitted at tt, that state gave 1.45 to 3.75 % over the five samples and 0.007 to 2.94 %
at the five corners, but it moved the trim and broke gain_flatness ("Longer sensors move sqn's
G and with it the trim"), so it was not adopted. The row testmode_prediction_offset in
signoff/pending holds the fault until a state holds both the prediction and the flatness.
