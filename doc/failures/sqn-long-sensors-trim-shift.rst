Longer sensors move sqn's G and with it the trim
================================================

To lower the spread of the test-mode prediction, sqn's sensors and copies were drawn at 12 um
by 2 um instead of 6 um by 1 um (the same W/L), and sqn's bias input MB at 8 um by 16 um
instead of 4 um by 8 um ("Attempts on missed rows", input_noise_ss_hot, attempt 6). The
prediction's spread fell as intended, but gain_flatness went from 0.36 to 0.571 dB at sf, from
0.46 to 1.54 dB at ss_cold and from 0.529 to 0.543 dB at ff_hot (ac bench, ``signoff sim``,
extracted core).

Cause. G_N rose against G_P, by about 4.5 % at mid-rail on the gm bench (13.87 uS in the
attempt's core sign-off run against 13.26 uS in the shipped core's, tt, extracted), and the trim
bench's untrimmed G_P/G_N at ff_hot fell from 0.976 to 0.925 (``signoff sim
signoff/diverserailfilter.toml trim --corner ff_hot``, extracted core). MB at 16 um long against
its copies M5, M6, MBN, MBC and MBK at 8 um gives 3.4 points of it: with MB back at 4 um by 8 um
the ratio is 0.959. The 2 um sensors give the other 1.7 points. Every corner then takes another
trim code (tt 32, ss_cold 22, ff_hot 43, sf 26, fs 41), and the handover's shape at those codes
is what gain_flatness measures.

Fix. Not adopted; sqn keeps its 6 um by 1 um sensors and MB at 4 um by 8 um. A next state
should keep MB's length equal to its copies' and hold G_N where it is, either with the level
shifter's sources M5 and M6 trimmed back or with sensors of 1 um length at four times the
width, and then run the ac bench at all five corners before anything else.

Magic also stopped while drawing sqp after writing sqn, in the state with MB at 4 um by 8 um
and MK1 and MK2 as single 6 um devices; drawn as two 3 um parts each, the layout was written.
