Cutting the P mirror to 84 and 83 fixed units broke the trim step at fs
=======================================================================

The first mirror of the P trim (92 diode units, 91 fixed output units) reached only +16.9 %
of G_P at sf. We cut both sides to 84 and 83 units, which the hand estimate in the bias
generator document put at +18.4 % at sf. On the extracted core the trim bench gave
-16.90 % to +18.36 % at sf (crossing sf_cold_low), as estimated, but at fs the largest step
grew from 0.654 % to 0.710 % at code 1, over the 0.7 % limit (runs ``trim`` at fs and
``trim`` at sf_cold_low in ``crossings/diverserailfilter_crossings.toml``).

Fewer fixed units widen the range and raise every step by the same factor, so the count has
to sit in the narrow window where sf's +18 % holds and fs's step does not yet pass 0.7 %.
That window is 1.059 to 1.070 times the first mirror's range, about as wide as one unit.
The mirror now has 85.5 diode units and 84.5 fixed output units, where each half unit is a
string of two, and both limits hold.
