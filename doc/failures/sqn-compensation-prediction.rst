Wider loop compensation in sqn moves the cutoff from its prediction
===================================================================

With the sensors degenerated, we first tried to hold the extracted loop with the compensation
alone and left the follower current at a twenty-first of I_N. MK1 and MK2 at 6 um (two 3 um
parts) met core_loop_stability with room to spare, but every extra micron of MK raised the
simulated cutoff and not the prediction. We take the cause to be a slower level-shifter loop
at g9 and g10 and more phase lag of G at 250 kHz, but did not measure the lag. Figures from
the extracted core at tt, with
``signoff sim signoff/diverserailfilter_core.toml loops --corner tt`` and ``signoff sim
signoff/diverserailfilter.toml testmode --corner tt --samples 0``:

=============================== ============ ================ ===================
MK1, MK2 and follower current    overshoot    fc_error_pct     diffusion squares
=============================== ============ ================ ===================
4 um, a twenty-first of I_N      23.64 %      8.501 %          schematic 0.29 / W
6 um, a twenty-first of I_N      15.75 %      9.418 %          schematic 0.29 / W
6 um, a twenty-first of I_N      15.75 %      8.345 %          0.14 / W
5.5 um, a twenty-first of I_N    17.89 %      not run          0.14 / W
5 um, a twenty-first of I_N      20.11 %      not run          0.14 / W
4 um, two twenty-firsts of I_N   14.31 %      6.933 %          0.14 / W
=============================== ============ ================ ===================

The 23.64 % comes from the core's sign-off run of the first drawn state ("Degenerated sensors
slow the extracted sensor loop"). The last column is the nrd and nrs of the degeneration
pfets in the schematics (see "Schematic diffusion squares left outcopy's damping copies
short"). A shorter degeneration pfet (L = 0.6 um, about half the resistance) with MK at
6 um gave 9.497 % with the old squares, no better than the full one, so the size of the
degeneration was not what moved the cutoff.

MK1 and MK2 stay at 4 um, and the follower current is two twenty-firsts of I_N (M13 and M14
2 um wide, drawn as two 1 um parts). The larger follower current speeds the sensor loop
instead of slowing the level shifter, so it holds the loop and takes the prediction below
main's 7.06 % at the same time.
