v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {opin.sym} -200 80 0 0 {name=p3 lab=outp}
C {opin.sym} -200 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -200 160 0 0 {name=p5 lab=bias_n}
C {opin.sym} -200 200 0 0 {name=p6 lab=sn1}
C {opin.sym} -200 240 0 0 {name=p7 lab=sn2}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=8 W=1.08 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=s1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=s1}
T {input pair, W L >= 3 um2, body in its own p-well} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 0 0 0 {name=M2 L=8 W=1.08 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 -30 0 1 {name=l5 lab=d2}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 360 30 0 1 {name=l7 lab=s2}
C {lab_pin.sym} 360 0 0 1 {name=l8 lab=s2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 0 0 0 {name=M3 L=8 W=1.08 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 -30 0 1 {name=l9 lab=d3}
C {lab_pin.sym} 660 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 700 30 0 1 {name=l11 lab=s1}
C {lab_pin.sym} 700 0 0 1 {name=l12 lab=s1}
T {level shifter, same W/L as the pair} 720 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 0 0 0 {name=M4 L=8 W=1.08 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1040 -30 0 1 {name=l13 lab=d4}
C {lab_pin.sym} 1000 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 1040 30 0 1 {name=l15 lab=s2}
C {lab_pin.sym} 1040 0 0 1 {name=l16 lab=s2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 0 0 0 {name=M5 L=8 W=4.73 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 30 0 1 {name=l17 lab=d3}
C {lab_pin.sym} 1340 0 0 0 {name=l18 lab=bias_n}
C {lab_pin.sym} 1380 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1380 0 0 1 {name=l20 lab=vdd}
T {level shifter source, width trimmed for G = 13 uS at 0.8 uA} 1400 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 0 {name=M6 L=8 W=4.73 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 30 0 1 {name=l21 lab=d4}
C {lab_pin.sym} 1680 0 0 0 {name=l22 lab=bias_n}
C {lab_pin.sym} 1720 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1720 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=M7 L=1 W=0.55 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=g9}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=vcl}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=d3}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=d3}
T {fold, gate on its own bias vcl} 40 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 260 0 0 {name=M8 L=1 W=0.55 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 290 0 1 {name=l29 lab=g10}
C {lab_pin.sym} 320 260 0 0 {name=l30 lab=vcl}
C {lab_pin.sym} 360 230 0 1 {name=l31 lab=d4}
C {lab_pin.sym} 360 260 0 1 {name=l32 lab=d4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 260 0 0 {name=M9 L=2 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 230 0 1 {name=l33 lab=s1}
C {lab_pin.sym} 660 260 0 0 {name=l34 lab=g9}
C {lab_pin.sym} 700 290 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 700 260 0 1 {name=l36 lab=vss}
T {shunt sink} 720 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 260 0 0 {name=M10 L=2 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1040 230 0 1 {name=l37 lab=s2}
C {lab_pin.sym} 1000 260 0 0 {name=l38 lab=g10}
C {lab_pin.sym} 1040 290 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1040 260 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 260 0 0 {name=M11 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 230 0 1 {name=l41 lab=g9}
C {lab_pin.sym} 1340 260 0 0 {name=l42 lab=nb}
C {lab_pin.sym} 1380 290 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1380 260 0 1 {name=l44 lab=vss}
T {fold sink, long and at a twenty-first of I_N for low noise} 1400 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 260 0 0 {name=M12 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 230 0 1 {name=l45 lab=g10}
C {lab_pin.sym} 1680 260 0 0 {name=l46 lab=nb}
C {lab_pin.sym} 1720 290 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1720 260 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=MK1 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 550 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=g9}
C {lab_pin.sym} 20 490 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=vdd}
T {loop compensation} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 520 0 0 {name=MK2 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 550 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 320 520 0 0 {name=l54 lab=g10}
C {lab_pin.sym} 360 490 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 360 520 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 520 0 0 {name=MB L=8 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 550 0 1 {name=l57 lab=bias_n}
C {lab_pin.sym} 660 520 0 0 {name=l58 lab=bias_n}
C {lab_pin.sym} 700 490 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 700 520 0 1 {name=l60 lab=vdd}
T {bias input} 720 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 520 0 0 {name=MBN L=8 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1040 550 0 1 {name=l61 lab=nb}
C {lab_pin.sym} 1000 520 0 0 {name=l62 lab=bias_n}
C {lab_pin.sym} 1040 490 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1040 520 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 520 0 0 {name=MNB L=16 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 490 0 1 {name=l65 lab=nb}
C {lab_pin.sym} 1340 520 0 0 {name=l66 lab=nb}
C {lab_pin.sym} 1380 550 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1380 520 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 520 0 0 {name=MNC L=16 W=4.17 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 490 0 1 {name=l69 lab=vcp}
C {lab_pin.sym} 1680 520 0 0 {name=l70 lab=nb}
C {lab_pin.sym} 1720 550 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1720 520 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=MC L=10 W=0.85 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 810 0 1 {name=l73 lab=vcp}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=vcp}
C {lab_pin.sym} 20 750 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 780 0 1 {name=l76 lab=vdd}
T {cascode bias of the sensors and copies, width set for d1 near VDD - 0.3 V at ff, 70 C} 40 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 780 0 0 {name=MK3 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 810 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 320 780 0 0 {name=l78 lab=vcp}
C {lab_pin.sym} 360 750 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 360 780 0 1 {name=l80 lab=vdd}
T {decoupling} 380 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 780 0 0 {name=MBC L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 810 0 1 {name=l81 lab=vcn}
C {lab_pin.sym} 660 780 0 0 {name=l82 lab=bias_n}
C {lab_pin.sym} 700 750 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 700 780 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1020 780 0 0 {name=MCN L=10 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1040 750 0 1 {name=l85 lab=vcn}
C {lab_pin.sym} 1000 780 0 0 {name=l86 lab=vcn}
C {lab_pin.sym} 1040 810 0 1 {name=l87 lab=mcn_mid}
C {lab_pin.sym} 1040 780 0 1 {name=l88 lab=vss}
T {cascode bias, long for a high Vgs} 1060 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 780 0 0 {name=MS1 L=1 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 810 0 1 {name=l89 lab=d1}
C {lab_pin.sym} 1340 780 0 0 {name=l90 lab=sn1}
C {lab_pin.sym} 1380 750 0 1 {name=l91 lab=es1}
C {lab_pin.sym} 1380 780 0 1 {name=l92 lab=vdd}
T {current sensor, W/L of 6 for a low Vsd(sat) at the peak current, short for a small sensor node} 1400 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 780 0 0 {name=MS2 L=1 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 810 0 1 {name=l93 lab=d2}
C {lab_pin.sym} 1680 780 0 0 {name=l94 lab=sn2}
C {lab_pin.sym} 1720 750 0 1 {name=l95 lab=es2}
C {lab_pin.sym} 1720 780 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1040 0 0 {name=MF1 L=1 W=0.7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1070 0 1 {name=l97 lab=sn1}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=vcp}
C {lab_pin.sym} 20 1010 0 1 {name=l99 lab=d1}
C {lab_pin.sym} 20 1040 0 1 {name=l100 lab=d1}
T {sensor follower, narrow for a high Vsg at a small current} 40 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 1040 0 0 {name=MF2 L=1 W=0.7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 1070 0 1 {name=l101 lab=sn2}
C {lab_pin.sym} 320 1040 0 0 {name=l102 lab=vcp}
C {lab_pin.sym} 360 1010 0 1 {name=l103 lab=d2}
C {lab_pin.sym} 360 1040 0 1 {name=l104 lab=d2}
C {sky130_fd_pr/nfet_01v8.sym} 680 1040 0 0 {name=M13 L=16 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 1010 0 1 {name=l105 lab=sn1}
C {lab_pin.sym} 660 1040 0 0 {name=l106 lab=nb}
C {lab_pin.sym} 700 1070 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 700 1040 0 1 {name=l108 lab=vss}
T {sensor bias, long, at two twenty-firsts of I_N because the degenerated sensors slow the extracted loop} 720 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1040 0 0 {name=M14 L=16 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1040 1010 0 1 {name=l109 lab=sn2}
C {lab_pin.sym} 1000 1040 0 0 {name=l110 lab=nb}
C {lab_pin.sym} 1040 1070 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1040 1040 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 1040 0 0 {name=MP1 L=1 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 1070 0 1 {name=l113 lab=cp1}
C {lab_pin.sym} 1340 1040 0 0 {name=l114 lab=sn1}
C {lab_pin.sym} 1380 1010 0 1 {name=l115 lab=ep1}
C {lab_pin.sym} 1380 1040 0 1 {name=l116 lab=vdd}
T {output copy} 1400 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1040 0 0 {name=MPC1 L=1 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 1070 0 1 {name=l117 lab=outp}
C {lab_pin.sym} 1680 1040 0 0 {name=l118 lab=vcp}
C {lab_pin.sym} 1720 1010 0 1 {name=l119 lab=cp1}
C {lab_pin.sym} 1720 1040 0 1 {name=l120 lab=cp1}
T {cascode, wide so its Vsg moves little with the signal} 1740 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=MQ1 L=1 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1330 0 1 {name=l121 lab=cq1}
C {lab_pin.sym} -20 1300 0 0 {name=l122 lab=sn1}
C {lab_pin.sym} 20 1270 0 1 {name=l123 lab=eq1}
C {lab_pin.sym} 20 1300 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 1300 0 0 {name=MQC1 L=1 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 1330 0 1 {name=l125 lab=nm1}
C {lab_pin.sym} 320 1300 0 0 {name=l126 lab=vcp}
C {lab_pin.sym} 360 1270 0 1 {name=l127 lab=cq1}
C {lab_pin.sym} 360 1300 0 1 {name=l128 lab=cq1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 1300 0 0 {name=MDC1 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 1270 0 1 {name=l129 lab=nm1}
C {lab_pin.sym} 660 1300 0 0 {name=l130 lab=vcn}
C {lab_pin.sym} 700 1330 0 1 {name=l131 lab=x1}
C {lab_pin.sym} 700 1300 0 1 {name=l132 lab=vss}
T {mirror input cascode} 720 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1300 0 0 {name=MD1 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1040 1270 0 1 {name=l133 lab=x1}
C {lab_pin.sym} 1000 1300 0 0 {name=l134 lab=nm1}
C {lab_pin.sym} 1040 1330 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1040 1300 0 1 {name=l136 lab=vss}
T {output mirror, long for low gm and flicker} 1060 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1300 0 0 {name=MN1 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 1270 0 1 {name=l137 lab=y1}
C {lab_pin.sym} 1340 1300 0 0 {name=l138 lab=nm1}
C {lab_pin.sym} 1380 1330 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1380 1300 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1300 0 0 {name=MNC1 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 1270 0 1 {name=l141 lab=outn}
C {lab_pin.sym} 1680 1300 0 0 {name=l142 lab=vcn}
C {lab_pin.sym} 1720 1330 0 1 {name=l143 lab=y1}
C {lab_pin.sym} 1720 1300 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1560 0 0 {name=MP2 L=1 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1590 0 1 {name=l145 lab=cp2}
C {lab_pin.sym} -20 1560 0 0 {name=l146 lab=sn2}
C {lab_pin.sym} 20 1530 0 1 {name=l147 lab=ep2}
C {lab_pin.sym} 20 1560 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 1560 0 0 {name=MPC2 L=1 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 1590 0 1 {name=l149 lab=outn}
C {lab_pin.sym} 320 1560 0 0 {name=l150 lab=vcp}
C {lab_pin.sym} 360 1530 0 1 {name=l151 lab=cp2}
C {lab_pin.sym} 360 1560 0 1 {name=l152 lab=cp2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 1560 0 0 {name=MQ2 L=1 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 1590 0 1 {name=l153 lab=cq2}
C {lab_pin.sym} 660 1560 0 0 {name=l154 lab=sn2}
C {lab_pin.sym} 700 1530 0 1 {name=l155 lab=eq2}
C {lab_pin.sym} 700 1560 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 1560 0 0 {name=MQC2 L=1 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1040 1590 0 1 {name=l157 lab=nm2}
C {lab_pin.sym} 1000 1560 0 0 {name=l158 lab=vcp}
C {lab_pin.sym} 1040 1530 0 1 {name=l159 lab=cq2}
C {lab_pin.sym} 1040 1560 0 1 {name=l160 lab=cq2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 1560 0 0 {name=MDC2 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 1530 0 1 {name=l161 lab=nm2}
C {lab_pin.sym} 1340 1560 0 0 {name=l162 lab=vcn}
C {lab_pin.sym} 1380 1590 0 1 {name=l163 lab=x2}
C {lab_pin.sym} 1380 1560 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1560 0 0 {name=MD2 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 1530 0 1 {name=l165 lab=x2}
C {lab_pin.sym} 1680 1560 0 0 {name=l166 lab=nm2}
C {lab_pin.sym} 1720 1590 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1720 1560 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MN2 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1790 0 1 {name=l169 lab=y2}
C {lab_pin.sym} -20 1820 0 0 {name=l170 lab=nm2}
C {lab_pin.sym} 20 1850 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 20 1820 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 1820 0 0 {name=MNC2 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 1790 0 1 {name=l173 lab=outp}
C {lab_pin.sym} 320 1820 0 0 {name=l174 lab=vcn}
C {lab_pin.sym} 360 1850 0 1 {name=l175 lab=y2}
C {lab_pin.sym} 360 1820 0 1 {name=l176 lab=vss}
T {off-state clamp} 0 2000 0 0 0.25 0.25 {}
T {With no current into bias_n every loop current is zero, so g9 and g10 keep their charge and M9 and M10 stay on. nb then falls to vss and vcp rises towards vdd, so MSD and MSD2 charge k from vcp and MKL pulls both gates to vss. MSW is a strong copy of a quarter of the bias, so k stays at vss down to about 3 nA of bias at ff, 70 C (0.2 nA at ss, 0 C). A weaker MSW kept the cell off up to 166 nA at ff, 70 C and cut a notch into the gain over common mode.} 0 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2140 0 0 {name=MSD L=10 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2170 0 1 {name=l177 lab=kmid}
C {lab_pin.sym} -20 2140 0 0 {name=l178 lab=nb}
C {lab_pin.sym} 20 2110 0 1 {name=l179 lab=vcp}
C {lab_pin.sym} 20 2140 0 1 {name=l180 lab=vdd}
T {bias detector, regular Vt, body on vdd for margin} 40 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 2140 0 0 {name=MSD2 L=10 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1040 2170 0 1 {name=lsd2a lab=k}
C {lab_pin.sym} 1000 2140 0 0 {name=lsd2b lab=nb}
C {lab_pin.sym} 1040 2110 0 1 {name=lsd2c lab=kmid}
C {lab_pin.sym} 1040 2140 0 1 {name=lsd2d lab=vdd}
T {in series with MSD, for a weaker pull-up} 1060 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 2140 0 0 {name=MSW L=0.5 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 2110 0 1 {name=l181 lab=k}
C {lab_pin.sym} 320 2140 0 0 {name=l182 lab=nk}
C {lab_pin.sym} 360 2170 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 360 2140 0 1 {name=l184 lab=vss}
T {strong pull-down, copy of nk} 380 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2260 0 0 {name=MBK L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2230 0 1 {name=lbk1 lab=vdd}
C {lab_pin.sym} -20 2260 0 0 {name=lbk2 lab=bias_n}
C {lab_pin.sym} 20 2290 0 1 {name=lbk3 lab=nk}
C {lab_pin.sym} 20 2260 0 1 {name=lbk4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 2260 0 0 {name=MNK L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 2230 0 1 {name=lnk1 lab=nk}
C {lab_pin.sym} 320 2260 0 0 {name=lnk2 lab=nk}
C {lab_pin.sym} 360 2290 0 1 {name=lnk3 lab=vss}
C {lab_pin.sym} 360 2260 0 1 {name=lnk4 lab=vss}
T {small diode straight off bias_n: nb's large gates would hold the detector on for milliseconds after the bias goes} 380 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MKL1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2370 0 1 {name=l185 lab=g9}
C {lab_pin.sym} -20 2400 0 0 {name=l186 lab=k}
C {lab_pin.sym} 20 2430 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l188 lab=vss}
T {clamp, regular Vt for low leakage when off} 40 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 2400 0 0 {name=MKL2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 2370 0 1 {name=l189 lab=g10}
C {lab_pin.sym} 320 2400 0 0 {name=l190 lab=k}
C {lab_pin.sym} 360 2430 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 360 2400 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 880 0 0 {name=MCN2 L=10 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1040 850 0 1 {name=lstacka lab=mcn_mid}
C {lab_pin.sym} 1000 880 0 0 {name=lstackb lab=vcn}
C {lab_pin.sym} 1040 910 0 1 {name=lstackc lab=vss}
C {lab_pin.sym} 1040 880 0 1 {name=lstackd lab=vss}
T {two L = 10 um in series: the kit's model refuses W = 0.42 um at L = 20 um at ss} 1060 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2700 0 0 {name=MCL L=10 W=2.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2670 0 1 {name=la1 lab=vdd}
C {lab_pin.sym} -20 2700 0 0 {name=lb1 lab=vcl}
C {lab_pin.sym} 20 2730 0 1 {name=lc1 lab=vcl}
C {lab_pin.sym} 20 2700 0 1 {name=ld1 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 2700 0 0 {name=MNCL L=16 W=4.17 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 2670 0 1 {name=la2 lab=vcl}
C {lab_pin.sym} 320 2700 0 0 {name=lb2 lab=nb}
C {lab_pin.sym} 360 2730 0 1 {name=lc2 lab=vss}
C {lab_pin.sym} 360 2700 0 1 {name=ld2 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 2700 0 0 {name=MK4 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 2670 0 1 {name=la3 lab=vdd}
C {lab_pin.sym} 660 2700 0 0 {name=lb3 lab=vcl}
C {lab_pin.sym} 700 2730 0 1 {name=lc3 lab=vdd}
C {lab_pin.sym} 700 2700 0 1 {name=ld3 lab=vdd}
T {level-shifter cascode bias, wide for a low Vsg, so d3 and d4 sit near vdd at a VDD input} 40 2640 0 0 0.2 0.2 {}
T {decoupling} 720 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3000 0 0 {name=MRS1 L=1.2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3030 0 1 {name=l193 lab=es1}
C {lab_pin.sym} -20 3000 0 0 {name=l194 lab=vss}
C {lab_pin.sym} 20 2970 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 20 3000 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 3000 0 0 {name=MRS2 L=1.2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 3030 0 1 {name=l197 lab=es2}
C {lab_pin.sym} 320 3000 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 360 2970 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 360 3000 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 680 3000 0 0 {name=MRP1 L=1.2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 3030 0 1 {name=l201 lab=ep1}
C {lab_pin.sym} 660 3000 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 700 2970 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 700 3000 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 3000 0 0 {name=MRP2 L=1.2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1040 3030 0 1 {name=l205 lab=ep2}
C {lab_pin.sym} 1000 3000 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 1040 2970 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 1040 3000 0 1 {name=l208 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1360 3000 0 0 {name=MRQ1 L=1.2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 3030 0 1 {name=l209 lab=eq1}
C {lab_pin.sym} 1340 3000 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 1380 2970 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1380 3000 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 3000 0 0 {name=MRQ2 L=1.2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 3030 0 1 {name=l213 lab=eq2}
C {lab_pin.sym} 1680 3000 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 1720 2970 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 1720 3000 0 1 {name=l216 lab=vdd}
T {source degeneration of the sensors and copies, a triode pfet of about 21 kohm each: gm R near 0.3 at 0.9 uA halves their share of sigma(G) and costs 60 mV at the 2.8 uA peak} 40 2940 0 0 0.2 0.2 {}
