The cutoff was above 350 kHz at the fast corner in the cold
==========================================================

The cutoff row (170 to 350 kHz at mid-rail) holds over the whole supply and temperature range,
and the datasheet allows any load up to 1 pF per side. The ac bench ran at the locked corners
only, whose fast corner is hot, and always with the fixture's 1 pF per side. At ff with low R
and C, 1.89 V and 0 C the cutoff was 353.2 kHz with 1 pF per side and 372.4 kHz unloaded; at
ss with high R and C, 1.71 V and 70 C it was 211.6 kHz and 220.6 kHz (cutoff bench,
``signoff sim signoff/diverserailfilter.toml cutoff`` with ``--corner ff_hot --at temp=0`` and
``--corner ss_cold --at temp=70``, extracted core, with C1 and C2 of 2 x 37 x 37 um and
2 x 52 x 52 um).

Cause. The integrators' G rises as the temperature falls on the fixed 1 uA bias, and the low
MIM corner takes about a tenth off C1 and C2. The spread over the ranges, 211.6 to 372.4 kHz,
is a ratio of 1.76 against the window's 2.06, so it fits, but its geometric middle was about
281 kHz where the window's is 244 kHz.

Fix. C1 and C2 are both larger by 11 % in area (2 x 39 x 39 um and 2 x 54.8 x 54.8 um), which
keeps C1/C2 and so Q. The same runs give 317.2 kHz with 1 pF per side and 332.7 kHz unloaded at
ff, 1.89 V, 0 C, and 190.1 kHz and 197.4 kHz at ss, 1.71 V, 70 C. The cutoff bench now runs at
both crossings in every sign-off run (rows cutoff_ff_cold, cutoff_ff_cold_no_load and
cutoff_ss_hot); the clean-clone run of .ci/run, with the CMFB change made after these runs,
gives 317.3, 332.8 and 190.2 kHz, and the ac bench's cutoff at the locked corners went from
245 to 304 kHz to 220 to 273 kHz.

Cost. A lower cutoff raises the input-referred noise wherever it is referred through the
filter's roll-off up to 1 MHz. At ss, 70 C, 1.71 V and mid-rail a scratch deck of the noise
bench's mid-rail point (extracted core, code 32) gave 383.9 uVrms before and 410.3 uVrms after,
7 % more, on a row that was already open. The larger MIMs also dilute the parasitics that the
tester's prediction leaves out: test_mode_prediction at ff_hot went from 8.13 % to 7.12 %
(testmode bench, ``--corner ff_hot``, extracted core), and to 7.15 % in the clean-clone run of
.ci/run, so the row is now met at all five corners. The mid-rail input_noise at the locked
corners rose from 270 to 285 uVrms to 273 to 290 uVrms in that run, still under the limit.
