The input noise is over its limit wherever the P cell carries the input
=======================================================================

The specification's noise limit of 300 uVrms names no common mode, and the input takes any
common mode from 0 V to VDD, so it holds over that whole range. The noise bench used to run
at mid-rail only, where gm_in's N cell alone carries the input, and it gave 270 to 285 uVrms
at the five corners (extracted core). No noise run was made at the crossings of supply and temperature.

The bench now finds the trim code as the tester does and runs a .noise analysis at every
common mode on a grid of at most 0.15 V with both ends, and prints the largest as
in_noise_worst_uvrms (row input_noise_over_cm). With the shipped circuit the clean-clone run of
.ci/run (extracted core) gives 352.8 uVrms at tt (at 0.6 V, against 278.7 uVrms at mid-rail), 405.3 uVrms at
ss_cold, 375.1 uVrms at ff_hot, 362.2 uVrms at sf and 367.1 uVrms at fs, and 468.1 uVrms at
ss, 70 C, 1.71 V with high R and C (at 0.57 V), which is kept as the row
input_noise_over_cm_ss_hot. Both rows stand in ``signoff/pending``. These figures include C1 and
C2 11 % larger, which centre the cutoff in its window (doc/failures/cutoff-centring.rst) and
raise the noise, and the CMFBs' longer sinks, which lower it; before both changes the same
bench gave 349.3, 393.4, 371.9, 357.7, 363.7 and 457.2 uVrms, so together they added 0.9 to
3.0 %.

Cause. A noise analysis at tt and 0.3 V with the contribution of every device (a design-time
scratch copy of the bench's deck on the extracted core, not kept) puts 238 uVrms of the 338 uVrms on sqp of gm_in,
against about 134 uVrms for sqn of gm_in at mid-rail (from the difference of the two totals). sqp's sensors and copies are nfets in
weak inversion at 2.1 uA, with a gm of 41 uS against the cell's G of 13 uS, and about half of
their noise is flicker noise of 16 um2 devices. Its level-shifter sinks M5 and M6 add 18 % of
sqp's share, since their noise goes straight into the level-shifter current.

Two effects make the figure worse at some corners. Across the handover each cell runs at a
fraction of its bias and its loops are slow, so gm_in's own roll-off lowers the filter's
gain near 1 MHz, where the integrators' noise is referred to the input. In the same scratch decks, at ss_cold and code
32 the gain at 1 MHz falls by 5.4 dB at 0.6 V against mid-rail, and the noise there rises to
560 uVrms. At ss, 70 C and 1.71 V the cutoff is lowest, and that corner misses the limit even
at mid-rail, where sqp carries nothing; the N cells, the CMFBs and outcopy give that miss
(doc/failures/n-path-noise-slow-hot.rst).

Three attempts on sqp are recorded in "Attempts on missed rows". Degenerating the sensors and
copies takes the noise under the limit at tt and close to it at ff_hot, but it needs drain
voltage that the P cell does not have at a 0 V input, and the drawn version broke thd_low_cm
at ff_hot (-24.4 dB). The cells are unchanged, and both rows stay open.

Three more attempts sat on a damping of G/2, which lowers the integrators' share of the noise
but was not adopted (doc/failures/n-path-noise-slow-hot.rst). On it the noise bench gave 301.9
to 327.2 uVrms over the common mode at the locked corners and 370.3 uVrms at ss, 70 C, 1.71 V.
At ff_hot and 0 V sqp then gives 66 % of the noise power: its two sensors 31 %, the
level-shifter sinks 13 % and the four copies 16 % (scratch copy of the bench's deck with the
noise of every device). Four times the sensors' and copies' area took ff_hot to 304.1 uVrms but
slowed the handover at ss_cold. A front end at twice the width and current with the copies
unchanged met the limit at ss_cold (273.8 uVrms) and ff_hot (284.6 uVrms) for 9.4 uA more. It
adds devices and so draws other dies for the mismatch rows, on which thd_low_cm_mismatch read
-36.63 dB, and a comparison over more samples has not been run.
