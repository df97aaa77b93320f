Terminal straps broke three metal1 rules
========================================

The first layout of sqn was LVS clean but failed DRC in ``signoff run
signoff/diverserailfilter_core.toml --only drc,lvs``, in both the kit's KLayout deck and
Magic's rules:

- m1.2, metal1 spacing, at the short devices (XMKL1, XMKL2, L = 0.5 um). The drain and source
  straps were 0.23 um wide, the width of the generator's own contact metal, and ran down past
  the bottom gate contact, whose metal1 is 0.29 um wide. They cleared it by 0.135 um.
- via.5a, metal1 enclosure of via1. The straps ended flush with the 0.26 um via1 and were
  narrower than it, so the via lacked 0.085 um of metal1 on two adjacent sides.
- m1.6, metal1 area. The bottom gate contacts were not strapped, and their metal1 alone
  (0.23 by 0.29 um) is under 0.083 um2.

The fix is in layout/core.tcl. The straps are 0.17 um wide, every via1 sits on a metal1 pad of
0.26 by 0.38 um, and the gate strap starts at the bottom gate contact, so both contacts of
every gate are joined and neither is left as a small island. sqn then passed both decks.
