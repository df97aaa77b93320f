A DC sweep of gm_r2r takes a minute per curve
=============================================

The model's large-signal curves were first taken with a ``dc`` sweep of the differential input
(181 points over +-0.45 V, one gm_r2r at mid-rail, tt). Newton iteration failed at every point
and ngspice fell back to gmin stepping each time, so the one curve took 51 s of CPU, and 172 s
with ``itl2=500``. The bench needs four curves inside its two-minute budget.

The cell's loops hold several nodes at high impedance, and a P cell whose bias is zero leaves
nodes that only gmin holds, so the previous point is a poor starting guess. The curves now
come from one slow transient ramp (100 us per 0.225 V, 0.5 us steps), which converges from
step to step. The four curves take 6 s together. The bench compares the falling ramp with the
rising start and fails if they differ by more than 1 % of full scale, so a ramp that is not
quasi-static can't pass unnoticed.
