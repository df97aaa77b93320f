v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=sn1}
C {ipin.sym} -200 40 0 0 {name=p2 lab=sn2}
C {ipin.sym} -200 80 0 0 {name=p3 lab=sp1}
C {ipin.sym} -200 120 0 0 {name=p4 lab=sp2}
C {opin.sym} -200 160 0 0 {name=p5 lab=outp}
C {opin.sym} -200 200 0 0 {name=p6 lab=outn}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MBN1 L=3.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=vcnn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sn1}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {bias from both N sensors, off with the cell} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 0 0 0 {name=MBN2 L=3.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 30 0 1 {name=l5 lab=vcnn}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=sn2}
C {lab_pin.sym} 360 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 360 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=MCNN L=10 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 -30 0 1 {name=l9 lab=vcnn}
C {lab_pin.sym} 660 0 0 0 {name=l10 lab=vcnn}
C {lab_pin.sym} 700 30 0 1 {name=l11 lab=mcnn_mid}
C {lab_pin.sym} 700 0 0 1 {name=l12 lab=vss}
T {as in sqn} 720 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=MCNM L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1040 -30 0 1 {name=l13 lab=vcpn}
C {lab_pin.sym} 1000 0 0 0 {name=l14 lab=vcnn}
C {lab_pin.sym} 1040 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1040 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 0 0 0 {name=MCPN L=10 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 30 0 1 {name=l17 lab=vcpn}
C {lab_pin.sym} 1340 0 0 0 {name=l18 lab=vcpn}
C {lab_pin.sym} 1380 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1380 0 0 1 {name=l20 lab=vdd}
T {as in sqn} 1400 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 0 {name=MKN L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1680 0 0 0 {name=l22 lab=vcpn}
C {lab_pin.sym} 1720 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1720 0 0 1 {name=l24 lab=vdd}
T {decoupling} 1740 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 0 0 0 {name=MBP1 L=11 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2060 -30 0 1 {name=l25 lab=vcpp}
C {lab_pin.sym} 2020 0 0 0 {name=l26 lab=sp1}
C {lab_pin.sym} 2060 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2060 0 0 1 {name=l28 lab=vss}
T {bias from both P sensors, off with the cell} 2080 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 0 0 0 {name=MBP2 L=11 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2400 -30 0 1 {name=l29 lab=vcpp}
C {lab_pin.sym} 2360 0 0 0 {name=l30 lab=sp2}
C {lab_pin.sym} 2400 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2400 0 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=MCPP L=12 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 290 0 1 {name=l33 lab=vcpp}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=vcpp}
C {lab_pin.sym} 20 230 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l36 lab=vdd}
T {as in sqp} 40 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 260 0 0 {name=MCPM L=12 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 290 0 1 {name=l37 lab=vcnp}
C {lab_pin.sym} 320 260 0 0 {name=l38 lab=vcpp}
C {lab_pin.sym} 360 230 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 360 260 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 680 260 0 0 {name=MCNP L=16 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 230 0 1 {name=l41 lab=vcnp}
C {lab_pin.sym} 660 260 0 0 {name=l42 lab=vcnp}
C {lab_pin.sym} 700 290 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 700 260 0 1 {name=l44 lab=vss}
T {as in sqp} 720 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 260 0 0 {name=MKP L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1040 230 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1000 260 0 0 {name=l46 lab=vcnp}
C {lab_pin.sym} 1040 290 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1040 260 0 1 {name=l48 lab=vss}
T {decoupling} 1060 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 260 0 0 {name=MNP1 L=1 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 290 0 1 {name=l49 lab=ncp1}
C {lab_pin.sym} 1340 260 0 0 {name=l50 lab=sn1}
C {lab_pin.sym} 1380 230 0 1 {name=l51 lab=enp1}
C {lab_pin.sym} 1380 260 0 1 {name=l52 lab=vdd}
T {N sensor copy} 1400 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 260 0 0 {name=MNPC1 L=1 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 290 0 1 {name=l53 lab=outp}
C {lab_pin.sym} 1680 260 0 0 {name=l54 lab=vcpn}
C {lab_pin.sym} 1720 230 0 1 {name=l55 lab=ncp1}
C {lab_pin.sym} 1720 260 0 1 {name=l56 lab=ncp1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 260 0 0 {name=MNQ1 L=1 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2060 290 0 1 {name=l57 lab=ncq1}
C {lab_pin.sym} 2020 260 0 0 {name=l58 lab=sn1}
C {lab_pin.sym} 2060 230 0 1 {name=l59 lab=enq1}
C {lab_pin.sym} 2060 260 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 260 0 0 {name=MNQC1 L=1 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2400 290 0 1 {name=l61 lab=nm1}
C {lab_pin.sym} 2360 260 0 0 {name=l62 lab=vcpn}
C {lab_pin.sym} 2400 230 0 1 {name=l63 lab=ncq1}
C {lab_pin.sym} 2400 260 0 1 {name=l64 lab=ncq1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=MNDC1 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 490 0 1 {name=l65 lab=nm1}
C {lab_pin.sym} -20 520 0 0 {name=l66 lab=vcnn}
C {lab_pin.sym} 20 550 0 1 {name=l67 lab=nx1}
C {lab_pin.sym} 20 520 0 1 {name=l68 lab=vss}
T {nmos mirror, long as in sqn} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 520 0 0 {name=MND1 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 490 0 1 {name=l69 lab=nx1}
C {lab_pin.sym} 320 520 0 0 {name=l70 lab=nm1}
C {lab_pin.sym} 360 550 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 360 520 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 520 0 0 {name=MNN1 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 490 0 1 {name=l73 lab=ny1}
C {lab_pin.sym} 660 520 0 0 {name=l74 lab=nm1}
C {lab_pin.sym} 700 550 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 700 520 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 520 0 0 {name=MNNC1 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1040 490 0 1 {name=l77 lab=outn}
C {lab_pin.sym} 1000 520 0 0 {name=l78 lab=vcnn}
C {lab_pin.sym} 1040 550 0 1 {name=l79 lab=ny1}
C {lab_pin.sym} 1040 520 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 520 0 0 {name=MPP1 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 490 0 1 {name=l81 lab=pcp1}
C {lab_pin.sym} 1340 520 0 0 {name=l82 lab=sp1}
C {lab_pin.sym} 1380 550 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1380 520 0 1 {name=l84 lab=vss}
T {P sensor copy} 1400 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 520 0 0 {name=MPPC1 L=1 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 490 0 1 {name=l85 lab=outp}
C {lab_pin.sym} 1680 520 0 0 {name=l86 lab=vcnp}
C {lab_pin.sym} 1720 550 0 1 {name=l87 lab=pcp1}
C {lab_pin.sym} 1720 520 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2040 520 0 0 {name=MPQ1 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2060 490 0 1 {name=l89 lab=pcq1}
C {lab_pin.sym} 2020 520 0 0 {name=l90 lab=sp1}
C {lab_pin.sym} 2060 550 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2060 520 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2380 520 0 0 {name=MPQC1 L=1 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2400 490 0 1 {name=l93 lab=pm1}
C {lab_pin.sym} 2360 520 0 0 {name=l94 lab=vcnp}
C {lab_pin.sym} 2400 550 0 1 {name=l95 lab=pcq1}
C {lab_pin.sym} 2400 520 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=MPDC1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 810 0 1 {name=l97 lab=pm1}
C {lab_pin.sym} -20 780 0 0 {name=l98 lab=vcpp}
C {lab_pin.sym} 20 750 0 1 {name=l99 lab=px1}
C {lab_pin.sym} 20 780 0 1 {name=l100 lab=vdd}
T {pmos mirror} 40 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 780 0 0 {name=MPD1 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 810 0 1 {name=l101 lab=px1}
C {lab_pin.sym} 320 780 0 0 {name=l102 lab=pm1}
C {lab_pin.sym} 360 750 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 360 780 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 780 0 0 {name=MPN1 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 810 0 1 {name=l105 lab=py1}
C {lab_pin.sym} 660 780 0 0 {name=l106 lab=pm1}
C {lab_pin.sym} 700 750 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 700 780 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 780 0 0 {name=MPNC1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1040 810 0 1 {name=l109 lab=outn}
C {lab_pin.sym} 1000 780 0 0 {name=l110 lab=vcpp}
C {lab_pin.sym} 1040 750 0 1 {name=l111 lab=py1}
C {lab_pin.sym} 1040 780 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 780 0 0 {name=MNP2 L=1 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 810 0 1 {name=l113 lab=ncp2}
C {lab_pin.sym} 1340 780 0 0 {name=l114 lab=sn2}
C {lab_pin.sym} 1380 750 0 1 {name=l115 lab=enp2}
C {lab_pin.sym} 1380 780 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 780 0 0 {name=MNPC2 L=1 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 810 0 1 {name=l117 lab=outn}
C {lab_pin.sym} 1680 780 0 0 {name=l118 lab=vcpn}
C {lab_pin.sym} 1720 750 0 1 {name=l119 lab=ncp2}
C {lab_pin.sym} 1720 780 0 1 {name=l120 lab=ncp2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 780 0 0 {name=MNQ2 L=1 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2060 810 0 1 {name=l121 lab=ncq2}
C {lab_pin.sym} 2020 780 0 0 {name=l122 lab=sn2}
C {lab_pin.sym} 2060 750 0 1 {name=l123 lab=enq2}
C {lab_pin.sym} 2060 780 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 780 0 0 {name=MNQC2 L=1 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2400 810 0 1 {name=l125 lab=nm2}
C {lab_pin.sym} 2360 780 0 0 {name=l126 lab=vcpn}
C {lab_pin.sym} 2400 750 0 1 {name=l127 lab=ncq2}
C {lab_pin.sym} 2400 780 0 1 {name=l128 lab=ncq2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1040 0 0 {name=MNDC2 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1010 0 1 {name=l129 lab=nm2}
C {lab_pin.sym} -20 1040 0 0 {name=l130 lab=vcnn}
C {lab_pin.sym} 20 1070 0 1 {name=l131 lab=nx2}
C {lab_pin.sym} 20 1040 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 1040 0 0 {name=MND2 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 1010 0 1 {name=l133 lab=nx2}
C {lab_pin.sym} 320 1040 0 0 {name=l134 lab=nm2}
C {lab_pin.sym} 360 1070 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 360 1040 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 1040 0 0 {name=MNN2 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 1010 0 1 {name=l137 lab=ny2}
C {lab_pin.sym} 660 1040 0 0 {name=l138 lab=nm2}
C {lab_pin.sym} 700 1070 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 700 1040 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 1040 0 0 {name=MNNC2 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1040 1010 0 1 {name=l141 lab=outp}
C {lab_pin.sym} 1000 1040 0 0 {name=l142 lab=vcnn}
C {lab_pin.sym} 1040 1070 0 1 {name=l143 lab=ny2}
C {lab_pin.sym} 1040 1040 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1040 0 0 {name=MPP2 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 1010 0 1 {name=l145 lab=pcp2}
C {lab_pin.sym} 1340 1040 0 0 {name=l146 lab=sp2}
C {lab_pin.sym} 1380 1070 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1380 1040 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1040 0 0 {name=MPPC2 L=1 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 1010 0 1 {name=l149 lab=outn}
C {lab_pin.sym} 1680 1040 0 0 {name=l150 lab=vcnp}
C {lab_pin.sym} 1720 1070 0 1 {name=l151 lab=pcp2}
C {lab_pin.sym} 1720 1040 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2040 1040 0 0 {name=MPQ2 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2060 1010 0 1 {name=l153 lab=pcq2}
C {lab_pin.sym} 2020 1040 0 0 {name=l154 lab=sp2}
C {lab_pin.sym} 2060 1070 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 2060 1040 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2380 1040 0 0 {name=MPQC2 L=1 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2400 1010 0 1 {name=l157 lab=pm2}
C {lab_pin.sym} 2360 1040 0 0 {name=l158 lab=vcnp}
C {lab_pin.sym} 2400 1070 0 1 {name=l159 lab=pcq2}
C {lab_pin.sym} 2400 1040 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=MPDC2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1330 0 1 {name=l161 lab=pm2}
C {lab_pin.sym} -20 1300 0 0 {name=l162 lab=vcpp}
C {lab_pin.sym} 20 1270 0 1 {name=l163 lab=px2}
C {lab_pin.sym} 20 1300 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 1300 0 0 {name=MPD2 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 1330 0 1 {name=l165 lab=px2}
C {lab_pin.sym} 320 1300 0 0 {name=l166 lab=pm2}
C {lab_pin.sym} 360 1270 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 360 1300 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 1300 0 0 {name=MPN2 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 1330 0 1 {name=l169 lab=py2}
C {lab_pin.sym} 660 1300 0 0 {name=l170 lab=pm2}
C {lab_pin.sym} 700 1270 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 700 1300 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 1300 0 0 {name=MPNC2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1040 1330 0 1 {name=l173 lab=outp}
C {lab_pin.sym} 1000 1300 0 0 {name=l174 lab=vcpp}
C {lab_pin.sym} 1040 1270 0 1 {name=l175 lab=py2}
C {lab_pin.sym} 1040 1300 0 1 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 680 100 0 0 {name=MCNN2 L=10 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 70 0 1 {name=lstacka lab=mcnn_mid}
C {lab_pin.sym} 660 100 0 0 {name=lstackb lab=vcnn}
C {lab_pin.sym} 700 130 0 1 {name=lstackc lab=vss}
C {lab_pin.sym} 700 100 0 1 {name=lstackd lab=vss}
T {two L = 10 um in series: the kit's model refuses W = 0.42 um at L = 20 um at ss} 720 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MRNP1 L=1.2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1630 0 1 {name=l177 lab=enp1}
C {lab_pin.sym} -20 1600 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 20 1570 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 1600 0 0 {name=MRNP2 L=1.2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 1630 0 1 {name=l181 lab=enp2}
C {lab_pin.sym} 320 1600 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 360 1570 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 360 1600 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 680 1600 0 0 {name=MRNQ1 L=1.2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 1630 0 1 {name=l185 lab=enq1}
C {lab_pin.sym} 660 1600 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 700 1570 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 700 1600 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1600 0 0 {name=MRNQ2 L=1.2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1040 1630 0 1 {name=l189 lab=enq2}
C {lab_pin.sym} 1000 1600 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 1040 1570 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 1040 1600 0 1 {name=l192 lab=vdd}
T {degeneration exactly as on sqn's sensors, or the damping copies lose their ratio; nrd and nrs at the kit default, which the extraction of sqn gives} 40 1540 0 0 0.2 0.2 {}
