Controller flow
===============

test_ctrl is taken from RTL to a routed block by the stock OpenROAD-flow-scripts flow for
sky130hd. ``flow/config.mk`` is the flow's design configuration, ``flow/test_ctrl.sdc`` its
constraints, and ``flow/slack.tcl`` the timing check that the flow bench runs on the result.
yosys reads the RTL with read_slang (``SYNTH_HDL_FRONTEND = slang``). The block sits in a
60 um by 60 um die at about 31 % utilization, with 8 flip-flops and 15 clock buffers.

``make flow`` runs ``signoff sim signoff/diverserailfilter.toml flow``. The bench empties
``build/flow/``, runs the whole flow there with a fixed router seed and two cores, and then
loads the final layout with both corners' Liberty, the SDC and its extracted parasitics in one
OpenROAD session. It prints the violation count of the detailed router's last iteration, which
the router's DRC report must agree with, and the worst setup and hold slack of the two corners.
Recovery and removal of the asynchronous reset count towards setup and hold. A figure that
can't be read is not printed, and the bench then exits non-zero.

Constraints
-----------

sclk is constrained at 100 ns (10 MHz), twice the bit rate of the tester's frames. The flow
repairs timing at the slow corner (ss, 100 C, 1.60 V) and the fast corner (ff, -40 C, 1.95 V)
together, with a hold margin of 0.1 ns. Every delay is derated by 5 % (0.95 early, 1.05 late).
sdi and rst_n are given an input delay of 75 ns at most and 0 at least, because the tester
moves sdi a quarter period ahead of the rising edge and the minimum leaves some room for a
tester's skew.

Note that the stop flops (stopped and test_en's register) are clocked by sdi, which is not a
clock in the SDC, so their paths are not timed. sdi moves only while sclk is steady, so their
data has settled at every sdi edge, as the RTL explains.

Results
-------

=================  ======  ===========================================================
figure             value   row
=================  ======  ===========================================================
route_violations   0       flow_routing (at most 0), met
setup_slack_ns     22.242  flow_setup_slack (at least 0 ns), met, at the slow corner
hold_slack_ns      0.258   flow_hold_slack (at least 0 ns), met, at the fast corner
=================  ======  ===========================================================

These figures come from one run of ``signoff sim signoff/diverserailfilter.toml flow`` on
2026-12-25 at the corners ss_100C_1v60 and ff_n40C_1v95, which took 75 s. The worst setup path
runs from the sdi pad into the bit compare, and the worst hold path is mismatch's own loop.
