CMFB loop could not be broken at its sense gates
================================================

The first cmfb had the ports of the plan (inp inn vcm ib vdd vss): it sensed and injected on
the same two pins. The cmfb bench broke each loop at the sense gates with a 1 GH inductor and
fed a common-mode test signal through 1 F, as the design review asks. At tt the returned
common mode was 4e-6 of the injected one at every frequency from 1 kHz to 1 GHz, so no unity
crossing was found and no margin could be measured. The control node inside the cmfb moved
1.17 V per volt injected, so the sense path worked; the injection went into the broken side of
the loop instead of the node, because injection and sense were the same pin.

The fix gives the cmfb separate sense pins (sensep, sensen) beside the injection pins
(inp, inn). The filter ties them together, and the bench breaks only the sense side. The
first run after the change gave 85 deg at node 1 and 84 deg at node 2 at tt.
