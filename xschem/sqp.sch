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
C {iopin.sym} -200 160 0 0 {name=p5 lab=bias_p}
C {opin.sym} -200 200 0 0 {name=p6 lab=sp1}
C {opin.sym} -200 240 0 0 {name=p7 lab=sp2}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=4.5 W=1.05 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=s1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=s1}
T {input pair, W L >= 4 um2, n-well on its source} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 0 0 0 {name=M2 L=4.5 W=1.05 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 30 0 1 {name=l5 lab=d2}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 360 -30 0 1 {name=l7 lab=s2}
C {lab_pin.sym} 360 0 0 1 {name=l8 lab=s2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 0 0 0 {name=M3 L=4.5 W=1.05 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 30 0 1 {name=l9 lab=d3}
C {lab_pin.sym} 660 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 700 -30 0 1 {name=l11 lab=s1}
C {lab_pin.sym} 700 0 0 1 {name=l12 lab=s1}
T {level shifter, same W/L as the pair} 720 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 0 0 0 {name=M4 L=4.5 W=1.05 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1040 30 0 1 {name=l13 lab=d4}
C {lab_pin.sym} 1000 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 1040 -30 0 1 {name=l15 lab=s2}
C {lab_pin.sym} 1040 0 0 1 {name=l16 lab=s2}
C {sky130_fd_pr/nfet_01v8.sym} 1360 0 0 0 {name=M5 L=8 W=5.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 -30 0 1 {name=l17 lab=d3}
C {lab_pin.sym} 1340 0 0 0 {name=l18 lab=bias_p}
C {lab_pin.sym} 1380 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1380 0 0 1 {name=l20 lab=vss}
T {level shifter sink, width set for G = 13 uS at 1.57 uA and for the stronger inversion that keeps the P curve near the N curve} 1400 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M6 L=8 W=5.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -30 0 1 {name=l21 lab=d4}
C {lab_pin.sym} 1680 0 0 0 {name=l22 lab=bias_p}
C {lab_pin.sym} 1720 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1720 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=M7 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=g9}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=vcl}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=d3}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=vss}
T {fold, gate on its own bias vcl} 40 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 260 0 0 {name=M8 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 230 0 1 {name=l29 lab=g10}
C {lab_pin.sym} 320 260 0 0 {name=l30 lab=vcl}
C {lab_pin.sym} 360 290 0 1 {name=l31 lab=d4}
C {lab_pin.sym} 360 260 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 260 0 0 {name=M9 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 290 0 1 {name=l33 lab=s1}
C {lab_pin.sym} 660 260 0 0 {name=l34 lab=g9}
C {lab_pin.sym} 700 230 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 700 260 0 1 {name=l36 lab=vdd}
T {shunt source} 720 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 260 0 0 {name=M10 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1040 290 0 1 {name=l37 lab=s2}
C {lab_pin.sym} 1000 260 0 0 {name=l38 lab=g10}
C {lab_pin.sym} 1040 230 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1040 260 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 260 0 0 {name=M11 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 290 0 1 {name=l41 lab=g9}
C {lab_pin.sym} 1340 260 0 0 {name=l42 lab=pb}
C {lab_pin.sym} 1380 230 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1380 260 0 1 {name=l44 lab=vdd}
T {fold source} 1400 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 260 0 0 {name=M12 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 290 0 1 {name=l45 lab=g10}
C {lab_pin.sym} 1680 260 0 0 {name=l46 lab=pb}
C {lab_pin.sym} 1720 230 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1720 260 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=MK1 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=vss}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=g9}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=vss}
T {loop compensation} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 520 0 0 {name=MK2 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 490 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 320 520 0 0 {name=l54 lab=g10}
C {lab_pin.sym} 360 550 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 360 520 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 520 0 0 {name=MB L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 490 0 1 {name=l57 lab=bias_p}
C {lab_pin.sym} 660 520 0 0 {name=l58 lab=bias_p}
C {lab_pin.sym} 700 550 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 700 520 0 1 {name=l60 lab=vss}
T {bias input} 720 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 520 0 0 {name=MBP L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1040 490 0 1 {name=l61 lab=pb}
C {lab_pin.sym} 1000 520 0 0 {name=l62 lab=bias_p}
C {lab_pin.sym} 1040 550 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1040 520 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 520 0 0 {name=MPB L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 550 0 1 {name=l65 lab=pb}
C {lab_pin.sym} 1340 520 0 0 {name=l66 lab=pb}
C {lab_pin.sym} 1380 490 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1380 520 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 520 0 0 {name=MPC L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 550 0 1 {name=l69 lab=vcn}
C {lab_pin.sym} 1680 520 0 0 {name=l70 lab=pb}
C {lab_pin.sym} 1720 490 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1720 520 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MC L=16 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 750 0 1 {name=l73 lab=vcn}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=vcn}
C {lab_pin.sym} 20 810 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l76 lab=vss}
T {cascode bias of the sensors and copies, width set for d1 near 0.2 V at ff, 70 C} 40 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 780 0 0 {name=MK3 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 750 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 320 780 0 0 {name=l78 lab=vcn}
C {lab_pin.sym} 360 810 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 360 780 0 1 {name=l80 lab=vss}
T {decoupling} 380 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 780 0 0 {name=MBC L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 750 0 1 {name=l81 lab=vcp}
C {lab_pin.sym} 660 780 0 0 {name=l82 lab=bias_p}
C {lab_pin.sym} 700 810 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 700 780 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 780 0 0 {name=MCP L=12 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1040 810 0 1 {name=l85 lab=vcp}
C {lab_pin.sym} 1000 780 0 0 {name=l86 lab=vcp}
C {lab_pin.sym} 1040 750 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1040 780 0 1 {name=l88 lab=vdd}
T {cascode bias, long for a high Vsg} 1060 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 780 0 0 {name=MS1 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 750 0 1 {name=l89 lab=d1}
C {lab_pin.sym} 1340 780 0 0 {name=l90 lab=sp1}
C {lab_pin.sym} 1380 810 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1380 780 0 1 {name=l92 lab=vss}
T {current sensor, wide for a low Vds(sat) at the peak current} 1400 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 780 0 0 {name=MS2 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 750 0 1 {name=l93 lab=d2}
C {lab_pin.sym} 1680 780 0 0 {name=l94 lab=sp2}
C {lab_pin.sym} 1720 810 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1720 780 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1040 0 0 {name=MF1 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1010 0 1 {name=l97 lab=sp1}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=vcn}
C {lab_pin.sym} 20 1070 0 1 {name=l99 lab=d1}
C {lab_pin.sym} 20 1040 0 1 {name=l100 lab=vss}
T {sensor follower} 40 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 1040 0 0 {name=MF2 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 1010 0 1 {name=l101 lab=sp2}
C {lab_pin.sym} 320 1040 0 0 {name=l102 lab=vcn}
C {lab_pin.sym} 360 1070 0 1 {name=l103 lab=d2}
C {lab_pin.sym} 360 1040 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 1040 0 0 {name=M13 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 1070 0 1 {name=l105 lab=sp1}
C {lab_pin.sym} 660 1040 0 0 {name=l106 lab=pb}
C {lab_pin.sym} 700 1010 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 700 1040 0 1 {name=l108 lab=vdd}
T {sensor bias} 720 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 1040 0 0 {name=M14 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1040 1070 0 1 {name=l109 lab=sp2}
C {lab_pin.sym} 1000 1040 0 0 {name=l110 lab=pb}
C {lab_pin.sym} 1040 1010 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1040 1040 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1040 0 0 {name=MP1 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 1010 0 1 {name=l113 lab=cp1}
C {lab_pin.sym} 1340 1040 0 0 {name=l114 lab=sp1}
C {lab_pin.sym} 1380 1070 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1380 1040 0 1 {name=l116 lab=vss}
T {output copy} 1400 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1040 0 0 {name=MPC1 L=1 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 1010 0 1 {name=l117 lab=outp}
C {lab_pin.sym} 1680 1040 0 0 {name=l118 lab=vcn}
C {lab_pin.sym} 1720 1070 0 1 {name=l119 lab=cp1}
C {lab_pin.sym} 1720 1040 0 1 {name=l120 lab=vss}
T {cascode, wide so its Vgs moves little with the signal} 1740 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MQ1 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1270 0 1 {name=l121 lab=cq1}
C {lab_pin.sym} -20 1300 0 0 {name=l122 lab=sp1}
C {lab_pin.sym} 20 1330 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 1300 0 0 {name=MQC1 L=1 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 1270 0 1 {name=l125 lab=pm1}
C {lab_pin.sym} 320 1300 0 0 {name=l126 lab=vcn}
C {lab_pin.sym} 360 1330 0 1 {name=l127 lab=cq1}
C {lab_pin.sym} 360 1300 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 1300 0 0 {name=MDC1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 1330 0 1 {name=l129 lab=pm1}
C {lab_pin.sym} 660 1300 0 0 {name=l130 lab=vcp}
C {lab_pin.sym} 700 1270 0 1 {name=l131 lab=x1}
C {lab_pin.sym} 700 1300 0 1 {name=l132 lab=vdd}
T {mirror input cascode} 720 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 1300 0 0 {name=MD1 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1040 1330 0 1 {name=l133 lab=x1}
C {lab_pin.sym} 1000 1300 0 0 {name=l134 lab=pm1}
C {lab_pin.sym} 1040 1270 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1040 1300 0 1 {name=l136 lab=vdd}
T {output mirror} 1060 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 1300 0 0 {name=MN1 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 1330 0 1 {name=l137 lab=y1}
C {lab_pin.sym} 1340 1300 0 0 {name=l138 lab=pm1}
C {lab_pin.sym} 1380 1270 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1380 1300 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1300 0 0 {name=MNC1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 1330 0 1 {name=l141 lab=outn}
C {lab_pin.sym} 1680 1300 0 0 {name=l142 lab=vcp}
C {lab_pin.sym} 1720 1270 0 1 {name=l143 lab=y1}
C {lab_pin.sym} 1720 1300 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MP2 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1530 0 1 {name=l145 lab=cp2}
C {lab_pin.sym} -20 1560 0 0 {name=l146 lab=sp2}
C {lab_pin.sym} 20 1590 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 20 1560 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 1560 0 0 {name=MPC2 L=1 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 1530 0 1 {name=l149 lab=outn}
C {lab_pin.sym} 320 1560 0 0 {name=l150 lab=vcn}
C {lab_pin.sym} 360 1590 0 1 {name=l151 lab=cp2}
C {lab_pin.sym} 360 1560 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 1560 0 0 {name=MQ2 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 1530 0 1 {name=l153 lab=cq2}
C {lab_pin.sym} 660 1560 0 0 {name=l154 lab=sp2}
C {lab_pin.sym} 700 1590 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 700 1560 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 1560 0 0 {name=MQC2 L=1 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1040 1530 0 1 {name=l157 lab=pm2}
C {lab_pin.sym} 1000 1560 0 0 {name=l158 lab=vcn}
C {lab_pin.sym} 1040 1590 0 1 {name=l159 lab=cq2}
C {lab_pin.sym} 1040 1560 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 1560 0 0 {name=MDC2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 1590 0 1 {name=l161 lab=pm2}
C {lab_pin.sym} 1340 1560 0 0 {name=l162 lab=vcp}
C {lab_pin.sym} 1380 1530 0 1 {name=l163 lab=x2}
C {lab_pin.sym} 1380 1560 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1560 0 0 {name=MD2 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 1590 0 1 {name=l165 lab=x2}
C {lab_pin.sym} 1680 1560 0 0 {name=l166 lab=pm2}
C {lab_pin.sym} 1720 1530 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 1720 1560 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1820 0 0 {name=MN2 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1850 0 1 {name=l169 lab=y2}
C {lab_pin.sym} -20 1820 0 0 {name=l170 lab=pm2}
C {lab_pin.sym} 20 1790 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 20 1820 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 1820 0 0 {name=MNC2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 1850 0 1 {name=l173 lab=outp}
C {lab_pin.sym} 320 1820 0 0 {name=l174 lab=vcp}
C {lab_pin.sym} 360 1790 0 1 {name=l175 lab=y2}
C {lab_pin.sym} 360 1820 0 1 {name=l176 lab=vdd}
T {off-state clamp} 0 2000 0 0 0.25 0.25 {}
T {With bias_p at zero every loop current is zero, so g9 and g10 hold their last voltage and M9 and M10 keep conducting after the bias has gone. A starved level shifter lets d3 or d4 rise to its source node, and MSD then turns MKL on, which pulls that gate to VDD.} 0 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MSD1 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2070 0 1 {name=l177 lab=k1}
C {lab_pin.sym} -20 2100 0 0 {name=l178 lab=d3}
C {lab_pin.sym} 20 2130 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 20 2100 0 1 {name=l180 lab=vss}
T {d3 detector, regular Vt for margin over d3 in regulation} 40 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 2100 0 0 {name=MSD2 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 2070 0 1 {name=l181 lab=k2}
C {lab_pin.sym} 320 2100 0 0 {name=l182 lab=d4}
C {lab_pin.sym} 360 2130 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 360 2100 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 2100 0 0 {name=MSU1 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 2070 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 700 2100 0 0 {name=l186 lab=pb}
C {lab_pin.sym} 740 2130 0 1 {name=l187 lab=k1}
C {lab_pin.sym} 740 2100 0 1 {name=l188 lab=vdd}
T {pull-up from pb, twice the W/L of M11: any weaker and the bias detectors clamp the cell below 30 to 50 nA at ff, 70 C, which steps the gain at the top of the handover; any stronger and its leakage holds k1 up without bias at ff, 70 C} 760 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 2100 0 0 {name=MSU2 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 2070 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 1040 2100 0 0 {name=l190 lab=pb}
C {lab_pin.sym} 1080 2130 0 1 {name=l191 lab=k2}
C {lab_pin.sym} 1080 2100 0 1 {name=l192 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 2360 0 0 {name=MKL1 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2330 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} -20 2360 0 0 {name=l194 lab=k1}
C {lab_pin.sym} 20 2390 0 1 {name=l195 lab=g9}
C {lab_pin.sym} 20 2360 0 1 {name=l196 lab=vdd}
T {clamp, regular Vt for low leakage when off} 40 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 2360 0 0 {name=MKL2 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 2330 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 320 2360 0 0 {name=l198 lab=k2}
C {lab_pin.sym} 360 2390 0 1 {name=l199 lab=g10}
C {lab_pin.sym} 360 2360 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=MCL L=16 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2670 0 1 {name=la4 lab=vcl}
C {lab_pin.sym} -20 2700 0 0 {name=lb4 lab=vcl}
C {lab_pin.sym} 20 2730 0 1 {name=lc4 lab=vss}
C {lab_pin.sym} 20 2700 0 1 {name=ld4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 2700 0 0 {name=MPCL L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 2670 0 1 {name=la5 lab=vdd}
C {lab_pin.sym} 320 2700 0 0 {name=lb5 lab=pb}
C {lab_pin.sym} 360 2730 0 1 {name=lc5 lab=vcl}
C {lab_pin.sym} 360 2700 0 1 {name=ld5 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 2700 0 0 {name=MK4 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 2670 0 1 {name=la6 lab=vss}
C {lab_pin.sym} 660 2700 0 0 {name=lb6 lab=vcl}
C {lab_pin.sym} 700 2730 0 1 {name=lc6 lab=vss}
C {lab_pin.sym} 700 2700 0 1 {name=ld6 lab=vss}
T {level-shifter cascode bias, wide for a low Vgs, so d3 and d4 sit near vss at a 0 V input} 40 2640 0 0 0.2 0.2 {}
T {decoupling} 720 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2960 0 0 {name=MSD3 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2930 0 1 {name=la1 lab=k1}
C {lab_pin.sym} -20 2960 0 0 {name=lb1 lab=vcp}
C {lab_pin.sym} 20 2990 0 1 {name=lc1 lab=kx}
C {lab_pin.sym} 20 2960 0 1 {name=ld1 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 2960 0 0 {name=MSD4 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 2930 0 1 {name=la2 lab=k2}
C {lab_pin.sym} 320 2960 0 0 {name=lb2 lab=vcp}
C {lab_pin.sym} 360 2990 0 1 {name=lc2 lab=kx}
C {lab_pin.sym} 360 2960 0 1 {name=ld2 lab=vss}
T {bias detectors: without bias vcp rises towards vdd and vcn falls, so MSD3 and MSD4 pull k1 and k2 low whatever the inputs do. The diode MSD5 adds a threshold, so they fire only under about 0.5 % of the bias (8 nA at ff, 70 C)} 40 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 2960 0 0 {name=MSD5 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 2930 0 1 {name=la1 lab=kx}
C {lab_pin.sym} 660 2960 0 0 {name=lb1 lab=kx}
C {lab_pin.sym} 700 2990 0 1 {name=lc1 lab=vcn}
C {lab_pin.sym} 700 2960 0 1 {name=ld1 lab=vss}
