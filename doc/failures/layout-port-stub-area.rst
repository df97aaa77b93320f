Short port trunks failed the metal3 area rule
=============================================

The first layout of sqn failed m3.6 (metal3 area under 0.24 um2) in
``signoff run signoff/diverserailfilter_core.toml --only drc,lvs``, at two ports. Each port
gets a metal3 trunk for its label, and a port whose net reaches only one track had a trunk
exactly as long as its via2, 0.4 by 0.4 um.

Every trunk now reaches one via2 width past its first and last track, so the shortest is
0.4 by 0.8 um. cmbias's ptrim0 to ptrim5, which no device reaches yet, get a stub of the same
size at the top of the cell.
