* a filter core cut down to what the MIM reader looks at
.subckt other n1p n1n vss
xc9 n1p n1n sky130_fd_pr__cap_mim_m3_1 W=99 L=99 MF=1 m=1
.ends other

.subckt diverserailfilter_core inp inn outp outn ib rst_n test_en tstp tstn
+ n1p n1n cs1p cs1n cs2p cs2n vdd vss
xcf1 vcmo vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xc1a n1p n1n sky130_fd_pr__cap_mim_m3_1 W=37 L=37 MF=1 m=1
xc1b n1n n1p sky130_fd_pr__cap_mim_m3_1 W=37 L=37 MF=1 m=1
xccp n1p vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
xc2a outp outn sky130_fd_pr__cap_mim_m3_1 W=52 L=52 MF=1 m=1
xr1 outp outn vss sky130_fd_pr__res_high_po_0p35 L=179 mult=1 m=1
xc2b outn outp sky130_fd_pr__cap_mim_m3_1 W=52 L=52 MF=1 m=1
cw1 n1p vss 10f
.ends diverserailfilter_core

.subckt diverserailfilter inp inn outp outn ib sclk sdi rst_n tstp tstn vdd vss
xc8 outp outn sky130_fd_pr__cap_mim_m3_1 W=99 L=99 MF=1 m=1
.ends diverserailfilter
