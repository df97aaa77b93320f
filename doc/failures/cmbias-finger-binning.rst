Multi-finger devices stop ngspice in the generator mirrors
==========================================================

The mirrors of cmbias were first drawn as single devices with nf > 1 (for example ten fingers
of 1 um for the ib diode), so that every ratio would be a whole number of fingers. The first
DC sweep at tt stopped with a fatal BSIM4 parameter check (Pclm = -1.86 in the nfet_01v8_lvt
output mirror). ngspice picks the model bin from the total width and evaluates it at the
finger width, which lies outside that bin.

Plain width ratios were tried before that and were not accurate either. A copy of W 0.5 um
from a diode of W 5 um gave 0.072 uA instead of 0.1 uA, from the narrow-width shift of the
threshold.

Every ratio is now made of repeated single-finger unit instances (for example MIB_1 to MIB_10).
Only the trimmed devices of the fit have odd widths or lengths.
