* A known filter core for the cutoff bench's test: an ideal differential gm-C biquad with the
* ports of diverserailfilter_core. Each transconductor is a pair of VCCS of g/2, so the
* differential G is g/2 = 6.5 uS; C1 and C2 float across node 1 and node 2, and the fixture's
* 1 pF per output adds 0.5 pF to C2. H = G^2 / (C1 C2 s^2 + G C2 s + G^2).
.param g = 13u
.param c1 = 2.93p
.param c2 = 5.35p
.subckt diverserailfilter_core inp inn outp outn ib rst_n test_en tstp tstn ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5
+ n1p n1n cs1p cs1n cs2p cs2n vdd vss
* gm_in into node 1
gin_p vss n1p inp inn {g/2}
gin_n vss n1n inn inp {g/2}
* gm_fb, node 2 back into node 1 with its inputs crossed
gfb_p vss n1p outn outp {g/2}
gfb_n vss n1n outp outn {g/2}
* damping on node 1
gd_p vss n1p n1n n1p {g/2}
gd_n vss n1n n1p n1n {g/2}
* gm_fw, node 1 onto node 2
gfw_p vss outp n1p n1n {g/2}
gfw_n vss outn n1n n1p {g/2}
c1 n1p n1n {c1}
c2 outp outn {c2}
* common-mode paths to vss, far above every impedance of the filter
rcm1p n1p vss 1g
rcm1n n1n vss 1g
rcm2p outp vss 1g
rcm2n outn vss 1g
.ends diverserailfilter_core
