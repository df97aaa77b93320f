* A core with no roll-off for the cutoff bench's test: gm_in into resistors only, so the gain
* never falls by 3 dB and the bench must not print a cutoff.
.subckt diverserailfilter_core inp inn outp outn ib rst_n test_en tstp tstn ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5
+ n1p n1n cs1p cs1n cs2p cs2n vdd vss
gp vss outp inp inn 100u
gn vss outn inn inp 100u
rp outp vss 10k
rn outn vss 10k
.ends diverserailfilter_core
