Low-gm/I sensors make the extracted N cell ring
===============================================

With sqn's sensors and copies at 3 um by 2 um and the followers 2 um long, the core's sign-off
run (``signoff run -j 1 signoff/diverserailfilter_core.toml``) gave core_loop_stability of
35.83 % at tt, 32.02 % at ss_cold and 33.83 % at ff_hot, against 19.29 %, 17.11 % and 13.70 %
with the 6 um by 1 um sensors and the limit of 20 %. The worst points are mid-rail and
VDD - 0.3 V, where the N cell carries the signal. The same bench with ``--schematic`` gives
7.48 % at tt, and the extracted loop nodes are within 1.5 fF of their old values, so the
wiring did not change. The loops changed.

The sensors now have a third less gm at the same gate area, so the flipped follower settles
more slowly against the level-shifter loop and the drawn node capacitances. A design-time
scratch deck (not kept; extracted sqn alone at tt, 50 mV step at VDD - 0.3 V, outputs held)
reproduced 35.8 % and gave, one change at a time:

.. list-table::
   :header-rows: 1

   * - change to the extracted netlist
     - overshoot
   * - none
     - 35.8 %
   * - sensors and copies back at 6 um by 1 um
     - 23.6 %
   * - followers back at 1 um long
     - 36.1 %
   * - MK1 and MK2 8 um wide instead of 4 um
     - 26.4 %
   * - M13 and M14 2 um wide (twice the follower current)
     - 20.7 %
   * - M13 and M14 2 um wide, MK1 and MK2 6 um wide
     - 13.4 % (14.7 % at ff_hot)

The follower current is what the loop lacks. It had been cut to a twenty-first of I_N for
noise. In the second drawn state M13 and M14 were 2 um wide (two twenty-firsts of I_N) and MK1
and MK2 6 um wide. The larger follower current raises the followers' Vsg, so they went back to
1 um long, which
leaves the sensors 0.07 V above their Vsd(sat) at the peak current at tt and costs 0.05 deg of
lag at 250 kHz against the first state (scratch deck on the schematic). The core's sign-off run
then gave 12.64 % at tt, 12.28 % at ss_cold and 13.19 % at ff_hot, and signed off.

MK1 and MK2 were drawn as two 3 um by 4 um parts each, because Magic crashed with a
segmentation fault right after measuring the single 6 um by 4 um device, in every one of three
runs of ``make layout``. Drawn in two parts, the layout built and LVS passed.

The resized sensors were not adopted in the end, because with outcopy's copies matched to them
they broke test_mode_prediction (attempt 4 under test_mode_prediction_mismatch in "Attempts on
missed rows"). sqn keeps its 6 um by 1 um sensors and a twenty-first of I_N in its followers.
