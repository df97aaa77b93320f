* two leaf cells, one drawn and one not, under a top level with its own devices
.subckt drawn a b vdd vss
xm1 a b vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 mult=1 m=1
xm2 a b vss vss sky130_fd_pr__nfet_01v8 L=4
+ W=2 nf=1 m=2
.ends drawn
.subckt plain a b vdd vss
xr1 a b vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
xc1 a vss sky130_fd_pr__cap_mim_m3_1 W=10 L=5 MF=1 m=1
xm1 a b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 m=1
cw1 a vss 5f
.ends plain
.subckt quoted a b vdd vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' nrd='0.29 / W' sa=0 mult=1 m=1
.ends quoted
