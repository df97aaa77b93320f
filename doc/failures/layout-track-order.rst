Matched nets saw different neighbours in their channels
=======================================================

The second floorplan of sqn and sqp, with its rows centred and mirrored and the tracks of each
matched pair drawn over one mirrored span, still left pairs apart in ``signoff extract
signoff/diverserailfilter_core.toml sqn sqp``: d1 at 24.3 fF against 20.7 fF on d2, and sp1 at
16.2 fF against 17.9 fF on sp2. The tracks sat in the order in which their nets first appeared
in a row, so d1 lay next to inp and inn (10.4 fF to them) while d2 lay next to vss.

The next try placed the two nets of each pair at mirrored places counted from the two edges
of the channel. Their neighbours were then alike, but one net of each pair lay next to the
device row and the other at the far edge, so their straps differed by the channel's height
and crossed different tracks: sn1/sn2 came out at 11.4 % and sp1/sp2 at 11.8 %.

The fix nests the pairs about the channel's middle, the loop nodes innermost, with an odd
unpaired net between the innermost pair and the other unpaired nets at the edges. Every
listed pair of both cells is then within 3.8 % (see "Drawn core", section Loop and matched
nets).
