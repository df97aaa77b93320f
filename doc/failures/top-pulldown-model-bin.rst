rst_n pull-down stopped every ss simulation
===========================================

The first rst_n pull-down was one nfet_01v8 of W = 0.42 um and L = 20 um. At ss_cold the
operating point of the filter stopped at once with "Fatal: Pclm = -0.00432 is not positive"
from the model bin that this size selects, so no whole-filter bench could run at ss. The
pull-down is now two devices of L = 8 um in series, which use a bin that is well behaved at
every corner, and every bench runs at ss_cold.
