rst_n pull-down stopped every ss simulation
===========================================

The first rst_n pull-down was one nfet_01v8 of W = 0.42 um and L = 20 um. At ss_cold the
operating point of the filter stopped at once with "Fatal: Pclm = -0.00432 is not positive"
from the model bin that this size selects, so no whole-filter bench could run at ss. The
pull-down is now two devices of L = 8 um in series, which use a bin that is well behaved at
every corner, and every bench runs at ss_cold.

The same size came back later as the cascode-bias diode of sqn and outcopy (nfet_01v8,
W = 0.42 um, L = 20 um). With it the startup bench at ss_cold stopped at its first timepoint
("timestep too small") while the other benches ran, and a lone device of that size stops on
the same Pclm check at ss. Each of those diodes is now two L = 10 um devices in series, and the
startup bench at ss_cold settles in 23 us. nfet_01v8 and pfet_01v8 at W = 0.42 um must not be
drawn at L = 20 um in this kit.
