Degenerated sensors slow the extracted sensor loop
==================================================

With a triode pfet of about 21 kohm in the source of each of sqn's sensors and copies (attempt
5 under test_mode_prediction_mismatch in "Attempts on missed rows"), the core's sign-off run
(``signoff run -j 1 signoff/diverserailfilter_core.toml``) gave core_loop_stability of
23.64 % at tt, 22.37 % at ss_cold and 13.47 % at ff_hot, against 19.29 %, 17.11 % and 13.70 %
before and the limit of 20 %. DRC, LVS and extraction passed. On the schematic the loops
bench gave 7.48 % at tt with and without the degeneration.

This is the failure of attempt 4 ("Low-gm/I sensors make the extracted N cell ring") in a
milder form. Degeneration lowers the sensor's effective gm by 1 + gm R, about 1.3 here, so
the flipped follower settles more slowly against the level-shifter loop and the drawn node
capacitances.

We applied attempt 4's fix as it stood: M13 and M14 2 um wide (two twenty-firsts of I_N, drawn
as two 1 um parts) and MK1 and MK2 6 um wide (drawn as two 3 um parts, because Magic crashed on
one 6 um by 4 um device in attempt 4). The same run then gave 12.47 % at tt, 12.28 % at ss_cold
and 13.19 % at ff_hot and ended SIGNOFF PASS. The larger follower current moved the filter's
cutoff, though (see "Degenerated sensors move the extracted cutoff from its prediction").
