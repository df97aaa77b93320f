The trim inverters' short gates broke the strap scheme
======================================================

The first layout of cmbias with its P trim failed both DRC and LVS in ``signoff run
signoff/diverserailfilter_core.toml --only drc,lvs``. The six inverters XMIN0 to XMIN5 and
XMIP0 to XMIP5 have L = 0.15 um, and their gate strap, which runs over the device from the far
gate contact, came within 0.05 um of the drain and source straps (m1.2) and shorted ptrim0 to
ptrim5 to vdd and vss through them.

A gate shorter than 0.5 um now gets only its near gate contact, and its strap starts at that
contact and runs away from the device. The next run still failed LVS with every ptrim gate
open, because the device sizes were measured in the scratch cell with both gate contacts. The
placed device was shorter than the measured one, so its centre sat 0.35 um lower and the strap
missed the contact. The scratch cell now measures such devices with one contact as well, and
cmbias then passed both decks.
