* gm_r2r fixture: bias, a fixed handover reference and outputs held at 0.9 V.
* A deck that includes it drives vdd and the sources vip, vin and vcm, and places xg.
iib 0 ib 1u
rib ib 0 100meg
cib ib 0 1p
vref vref 0 0.75
vop outp 0 0.9
von outn 0 0.9
rsp ip_src inp 10k
rsn in_src inn 10k

* gm_in's P trim at code 32, the untrimmed design value
vptrim0 ptrim0 0 0
vptrim1 ptrim1 0 0
vptrim2 ptrim2 0 0
vptrim3 ptrim3 0 0
vptrim4 ptrim4 0 0
vptrim5 ptrim5 0 {vdd}
