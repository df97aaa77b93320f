* gm_r2r: rail-to-rail difference-of-squares transconductor (N cell, P cell and their bias generator)
.subckt gm_r2r inp inn outp outn vcm vref ib ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5
+ sn1 sn2 sp1 sp2 vdd vss
xn inp inn outp outn bias_n sn1 sn2 vdd vss sqn
xp inp inn outp outn bias_p sp1 sp2 vdd vss sqp
xbias vcm vref ib ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 bias_n bias_p vdd vss cmbias
.ends gm_r2r
