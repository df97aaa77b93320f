v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-mode bias generator: N and P difference-of-squares halves with limiters, handover lift and dead zones} 0 -560 0 0 0.3 0.3 {}
T {ports} -400 -460 0 0 0.25 0.25 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=vcm}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=vref}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=ib}
C {opin.sym} -400 -280 0 0 {name=p4 lab=bias_n}
C {opin.sym} -400 -240 0 0 {name=p5 lab=bias_p}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
T {bias} 0 -500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -400 0 0 {name=MIB_1 L=4 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ib diode, ten units so that every copy is a whole-unit ratio} -20 -330 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -400 0 0 {name=MIB_2 L=4 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 -430 0 1 {name=l5 lab=ib}
C {lab_pin.sym} 300 -400 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 340 -370 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 340 -400 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -400 0 0 {name=MIB_3 L=4 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 -430 0 1 {name=l9 lab=ib}
C {lab_pin.sym} 460 -400 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 500 -370 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 500 -400 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -400 0 0 {name=MIB_4 L=4 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 -430 0 1 {name=l13 lab=ib}
C {lab_pin.sym} 620 -400 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 660 -370 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 660 -400 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -400 0 0 {name=MIB_5 L=4 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -430 0 1 {name=l17 lab=ib}
C {lab_pin.sym} 780 -400 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 820 -370 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 820 -400 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 -400 0 0 {name=MIB_6 L=4 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 -430 0 1 {name=l21 lab=ib}
C {lab_pin.sym} 940 -400 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 980 -370 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 980 -400 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 -400 0 0 {name=MIB_7 L=4 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 -430 0 1 {name=l25 lab=ib}
C {lab_pin.sym} 1100 -400 0 0 {name=l26 lab=ib}
C {lab_pin.sym} 1140 -370 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1140 -400 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -400 0 0 {name=MIB_8 L=4 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 -430 0 1 {name=l29 lab=ib}
C {lab_pin.sym} 1260 -400 0 0 {name=l30 lab=ib}
C {lab_pin.sym} 1300 -370 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1300 -400 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 -400 0 0 {name=MIB_9 L=4 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 -430 0 1 {name=l33 lab=ib}
C {lab_pin.sym} 1420 -400 0 0 {name=l34 lab=ib}
C {lab_pin.sym} 1460 -370 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1460 -400 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -400 0 0 {name=MIB_10 L=4 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -430 0 1 {name=l37 lab=ib}
C {lab_pin.sym} 1580 -400 0 0 {name=l38 lab=ib}
C {lab_pin.sym} 1620 -370 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1620 -400 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 -400 0 0 {name=MNB L=4 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {one unit, feeds the PMOS bias diode} 1740 -350 0 0 0.15 0.15 {}
C {lab_pin.sym} 1780 -430 0 1 {name=l41 lab=pbias}
C {lab_pin.sym} 1740 -400 0 0 {name=l42 lab=ib}
C {lab_pin.sym} 1780 -370 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1780 -400 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 -400 0 0 {name=MPB L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {PMOS bias diode, one unit carries 0.1 uA} 2060 -350 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 -370 0 1 {name=l45 lab=pbias}
C {lab_pin.sym} 2060 -400 0 0 {name=l46 lab=pbias}
C {lab_pin.sym} 2100 -430 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2100 -400 0 1 {name=l48 lab=vdd}
T {N half} 0 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -140 0 0 {name=M5N L=4 W=1.43 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {I0 of the N half, width trims the N limit ratio (fitted)} -20 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -110 0 1 {name=l49 lab=d3n}
C {lab_pin.sym} -20 -140 0 0 {name=l50 lab=pbias}
C {lab_pin.sym} 20 -170 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 -140 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -140 0 0 {name=M3N L=8 W=1.03 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {N level shifter, long so the handover is about 0.2 V wide (width fitted)} 300 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 -170 0 1 {name=l53 lab=d3n}
C {lab_pin.sym} 300 -140 0 0 {name=l54 lab=vref}
C {lab_pin.sym} 340 -110 0 1 {name=l55 lab=sn}
C {lab_pin.sym} 340 -140 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -140 0 0 {name=M1N L=8 W=1.03 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {N input, equal to the level shifter} 620 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 -170 0 1 {name=l57 lab=xn}
C {lab_pin.sym} 620 -140 0 0 {name=l58 lab=vcm}
C {lab_pin.sym} 660 -110 0 1 {name=l59 lab=sn}
C {lab_pin.sym} 660 -140 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 -140 0 0 {name=M9N L=2 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {regular Vt holds the shifter drain a Vgs above ground} 940 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 -170 0 1 {name=l61 lab=sn}
C {lab_pin.sym} 940 -140 0 0 {name=l62 lab=d3n}
C {lab_pin.sym} 980 -110 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 980 -140 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -140 0 0 {name=MCN L=5 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MOS capacitor, about 0.2 pF makes the shifter drain the dominant pole} 1260 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 -110 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1260 -140 0 0 {name=l66 lab=d3n}
C {lab_pin.sym} 1300 -170 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1300 -140 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -140 0 0 {name=M13N_1 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sense diode, shares its source with the copies} 1580 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -110 0 1 {name=l69 lab=xn}
C {lab_pin.sym} 1580 -140 0 0 {name=l70 lab=xn}
C {lab_pin.sym} 1620 -170 0 1 {name=l71 lab=yn}
C {lab_pin.sym} 1620 -140 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -140 0 0 {name=M13N_2 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 -110 0 1 {name=l73 lab=xn}
C {lab_pin.sym} 1900 -140 0 0 {name=l74 lab=xn}
C {lab_pin.sym} 1940 -170 0 1 {name=l75 lab=yn}
C {lab_pin.sym} 1940 -140 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 -140 0 0 {name=M14N_1 L=4 W=1.01 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {N limiter, 8 units cap the N input at 3 I0} 2060 -90 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 -110 0 1 {name=l77 lab=yn}
C {lab_pin.sym} 2060 -140 0 0 {name=l78 lab=pbias}
C {lab_pin.sym} 2100 -170 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 2100 -140 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -140 0 0 {name=M14N_2 L=4 W=1.01 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -110 0 1 {name=l81 lab=yn}
C {lab_pin.sym} 2380 -140 0 0 {name=l82 lab=pbias}
C {lab_pin.sym} 2420 -170 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 2420 -140 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 -140 0 0 {name=M14N_3 L=4 W=1.01 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2580 -110 0 1 {name=l85 lab=yn}
C {lab_pin.sym} 2540 -140 0 0 {name=l86 lab=pbias}
C {lab_pin.sym} 2580 -170 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2580 -140 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 -140 0 0 {name=M14N_4 L=4 W=1.01 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2740 -110 0 1 {name=l89 lab=yn}
C {lab_pin.sym} 2700 -140 0 0 {name=l90 lab=pbias}
C {lab_pin.sym} 2740 -170 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2740 -140 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2880 -140 0 0 {name=M14N_5 L=4 W=1.01 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2900 -110 0 1 {name=l93 lab=yn}
C {lab_pin.sym} 2860 -140 0 0 {name=l94 lab=pbias}
C {lab_pin.sym} 2900 -170 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2900 -140 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 -140 0 0 {name=M14N_6 L=4 W=1.01 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3060 -110 0 1 {name=l97 lab=yn}
C {lab_pin.sym} 3020 -140 0 0 {name=l98 lab=pbias}
C {lab_pin.sym} 3060 -170 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 3060 -140 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -140 0 0 {name=M14N_7 L=4 W=1.01 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 -110 0 1 {name=l101 lab=yn}
C {lab_pin.sym} 3180 -140 0 0 {name=l102 lab=pbias}
C {lab_pin.sym} 3220 -170 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 3220 -140 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 -140 0 0 {name=M14N_8 L=4 W=1.01 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 -110 0 1 {name=l105 lab=yn}
C {lab_pin.sym} 3340 -140 0 0 {name=l106 lab=pbias}
C {lab_pin.sym} 3380 -170 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 3380 -140 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3520 -140 0 0 {name=M15N_1 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output copy, 1:1 with the sense diode} 3500 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 3540 -110 0 1 {name=l109 lab=zn}
C {lab_pin.sym} 3500 -140 0 0 {name=l110 lab=xn}
C {lab_pin.sym} 3540 -170 0 1 {name=l111 lab=yn}
C {lab_pin.sym} 3540 -140 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3840 -140 0 0 {name=M15N_2 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3860 -110 0 1 {name=l113 lab=zn}
C {lab_pin.sym} 3820 -140 0 0 {name=l114 lab=xn}
C {lab_pin.sym} 3860 -170 0 1 {name=l115 lab=yn}
C {lab_pin.sym} 3860 -140 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 -140 0 0 {name=M16N L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {half copy into the lift min branch} 3980 -90 0 0 0.15 0.15 {}
C {lab_pin.sym} 4020 -110 0 1 {name=l117 lab=m}
C {lab_pin.sym} 3980 -140 0 0 {name=l118 lab=xn}
C {lab_pin.sym} 4020 -170 0 1 {name=l119 lab=yn}
C {lab_pin.sym} 4020 -140 0 1 {name=l120 lab=vdd}
T {P half} 0 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 120 0 0 {name=MCSP_1 L=4 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {fold sink, 2 units} -20 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 90 0 1 {name=l121 lab=d3p}
C {lab_pin.sym} -20 120 0 0 {name=l122 lab=ib}
C {lab_pin.sym} 20 150 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 120 0 0 {name=MCSP_2 L=4 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 90 0 1 {name=l125 lab=d3p}
C {lab_pin.sym} 300 120 0 0 {name=l126 lab=ib}
C {lab_pin.sym} 340 150 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 340 120 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 120 0 0 {name=M3P_1 L=4 W=1.46 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {P level shifter, well on source, width sets the P slope (fitted)} 460 170 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 150 0 1 {name=l129 lab=d3p}
C {lab_pin.sym} 460 120 0 0 {name=l130 lab=vref}
C {lab_pin.sym} 500 90 0 1 {name=l131 lab=sp}
C {lab_pin.sym} 500 120 0 1 {name=l132 lab=sp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 120 0 0 {name=M3P_2 L=4 W=1.46 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 150 0 1 {name=l133 lab=d3p}
C {lab_pin.sym} 780 120 0 0 {name=l134 lab=vref}
C {lab_pin.sym} 820 90 0 1 {name=l135 lab=sp}
C {lab_pin.sym} 820 120 0 1 {name=l136 lab=sp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 120 0 0 {name=M1P_1 L=4 W=1.46 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {P input, equal to the level shifter} 940 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 150 0 1 {name=l137 lab=xp}
C {lab_pin.sym} 940 120 0 0 {name=l138 lab=vcm}
C {lab_pin.sym} 980 90 0 1 {name=l139 lab=sp}
C {lab_pin.sym} 980 120 0 1 {name=l140 lab=sp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 120 0 0 {name=M1P_2 L=4 W=1.46 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 150 0 1 {name=l141 lab=xp}
C {lab_pin.sym} 1260 120 0 0 {name=l142 lab=vcm}
C {lab_pin.sym} 1300 90 0 1 {name=l143 lab=sp}
C {lab_pin.sym} 1300 120 0 1 {name=l144 lab=sp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 120 0 0 {name=M7P L=2 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {fold cascode on vref keeps the shifter drain a Vgs below vref} 1420 170 0 0 0.15 0.15 {}
C {lab_pin.sym} 1460 90 0 1 {name=l145 lab=g9p}
C {lab_pin.sym} 1420 120 0 0 {name=l146 lab=vref}
C {lab_pin.sym} 1460 150 0 1 {name=l147 lab=d3p}
C {lab_pin.sym} 1460 120 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 120 0 0 {name=M8P L=4 W=0.73 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {fold source, width trims I0 of the P half (fitted)} 1740 170 0 0 0.15 0.15 {}
C {lab_pin.sym} 1780 150 0 1 {name=l149 lab=g9p}
C {lab_pin.sym} 1740 120 0 0 {name=l150 lab=pbias}
C {lab_pin.sym} 1780 90 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1780 120 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2080 120 0 0 {name=M9P L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {regular Vt loop source} 2060 170 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 150 0 1 {name=l153 lab=sp}
C {lab_pin.sym} 2060 120 0 0 {name=l154 lab=g9p}
C {lab_pin.sym} 2100 90 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 2100 120 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 120 0 0 {name=MCP L=6 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MOS capacitor, about 0.3 pF makes the fold node the dominant pole} 2380 170 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 90 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 2380 120 0 0 {name=l158 lab=g9p}
C {lab_pin.sym} 2420 150 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2420 120 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2720 120 0 0 {name=M13P_1 L=4 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sense diode, shares its source with the copies} 2700 170 0 0 0.15 0.15 {}
C {lab_pin.sym} 2740 90 0 1 {name=l161 lab=xp}
C {lab_pin.sym} 2700 120 0 0 {name=l162 lab=xp}
C {lab_pin.sym} 2740 150 0 1 {name=l163 lab=yp}
C {lab_pin.sym} 2740 120 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3040 120 0 0 {name=M13P_2 L=4 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3060 90 0 1 {name=l165 lab=xp}
C {lab_pin.sym} 3020 120 0 0 {name=l166 lab=xp}
C {lab_pin.sym} 3060 150 0 1 {name=l167 lab=yp}
C {lab_pin.sym} 3060 120 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 120 0 0 {name=M14P_1 L=4 W=1.02 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {P limiter, 8 units cap the P input near 4 I0} 3180 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 90 0 1 {name=l169 lab=yp}
C {lab_pin.sym} 3180 120 0 0 {name=l170 lab=ib}
C {lab_pin.sym} 3220 150 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 3220 120 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3520 120 0 0 {name=M14P_2 L=4 W=1.02 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3540 90 0 1 {name=l173 lab=yp}
C {lab_pin.sym} 3500 120 0 0 {name=l174 lab=ib}
C {lab_pin.sym} 3540 150 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 3540 120 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3680 120 0 0 {name=M14P_3 L=4 W=1.02 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3700 90 0 1 {name=l177 lab=yp}
C {lab_pin.sym} 3660 120 0 0 {name=l178 lab=ib}
C {lab_pin.sym} 3700 150 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 3700 120 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3840 120 0 0 {name=M14P_4 L=4 W=1.02 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3860 90 0 1 {name=l181 lab=yp}
C {lab_pin.sym} 3820 120 0 0 {name=l182 lab=ib}
C {lab_pin.sym} 3860 150 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 3860 120 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 120 0 0 {name=M14P_5 L=4 W=1.02 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 90 0 1 {name=l185 lab=yp}
C {lab_pin.sym} 3980 120 0 0 {name=l186 lab=ib}
C {lab_pin.sym} 4020 150 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 4020 120 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4160 120 0 0 {name=M14P_6 L=4 W=1.02 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4180 90 0 1 {name=l189 lab=yp}
C {lab_pin.sym} 4140 120 0 0 {name=l190 lab=ib}
C {lab_pin.sym} 4180 150 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 4180 120 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4320 120 0 0 {name=M14P_7 L=4 W=1.02 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4340 90 0 1 {name=l193 lab=yp}
C {lab_pin.sym} 4300 120 0 0 {name=l194 lab=ib}
C {lab_pin.sym} 4340 150 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 4340 120 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4480 120 0 0 {name=M14P_8 L=4 W=1.02 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4500 90 0 1 {name=l197 lab=yp}
C {lab_pin.sym} 4460 120 0 0 {name=l198 lab=ib}
C {lab_pin.sym} 4500 150 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 4500 120 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4640 120 0 0 {name=M15P_1 L=4 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output copy, 1:1 with the sense diode} 4620 170 0 0 0.15 0.15 {}
C {lab_pin.sym} 4660 90 0 1 {name=l201 lab=zp}
C {lab_pin.sym} 4620 120 0 0 {name=l202 lab=xp}
C {lab_pin.sym} 4660 150 0 1 {name=l203 lab=yp}
C {lab_pin.sym} 4660 120 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4960 120 0 0 {name=M15P_2 L=4 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4980 90 0 1 {name=l205 lab=zp}
C {lab_pin.sym} 4940 120 0 0 {name=l206 lab=xp}
C {lab_pin.sym} 4980 150 0 1 {name=l207 lab=yp}
C {lab_pin.sym} 4980 120 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5120 120 0 0 {name=M16P L=4 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {half copy into the lift min branch} 5100 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 5140 90 0 1 {name=l209 lab=m2}
C {lab_pin.sym} 5100 120 0 0 {name=l210 lab=xp}
C {lab_pin.sym} 5140 150 0 1 {name=l211 lab=yp}
C {lab_pin.sym} 5140 120 0 1 {name=l212 lab=vss}
T {handover lift} 0 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 380 0 0 {name=M17 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {min diode between the N and P copies, regular Vt for headroom under it} -20 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 350 0 1 {name=l213 lab=m}
C {lab_pin.sym} -20 380 0 0 {name=l214 lab=m}
C {lab_pin.sym} 20 410 0 1 {name=l215 lab=m2}
C {lab_pin.sym} 20 380 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 380 0 0 {name=M18 L=4 W=0.59 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lift into the P output, width is its fraction (fitted)} 300 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 350 0 1 {name=l217 lab=zp}
C {lab_pin.sym} 300 380 0 0 {name=l218 lab=m}
C {lab_pin.sym} 340 410 0 1 {name=l219 lab=m2}
C {lab_pin.sym} 340 380 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 380 0 0 {name=M19 L=5.08 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lift into the N output, length is its fraction (fitted)} 620 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 350 0 1 {name=l221 lab=lp}
C {lab_pin.sym} 620 380 0 0 {name=l222 lab=m}
C {lab_pin.sym} 660 410 0 1 {name=l223 lab=m2}
C {lab_pin.sym} 660 380 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 380 0 0 {name=MLP L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lift mirror diode} 940 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 410 0 1 {name=l225 lab=lp}
C {lab_pin.sym} 940 380 0 0 {name=l226 lab=lp}
C {lab_pin.sym} 980 350 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 980 380 0 1 {name=l228 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 380 0 0 {name=MLN L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lift mirror output, unit} 1260 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 410 0 1 {name=l229 lab=zn}
C {lab_pin.sym} 1260 380 0 0 {name=l230 lab=lp}
C {lab_pin.sym} 1300 350 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 1300 380 0 1 {name=l232 lab=vdd}
T {dead zones and outputs} 0 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 640 0 0 {name=MDZN L=20 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {N dead zone, long single device near 0.02 uA (fitted length)} -20 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 610 0 1 {name=l233 lab=zn}
C {lab_pin.sym} -20 640 0 0 {name=l234 lab=ib}
C {lab_pin.sym} 20 670 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 20 640 0 1 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 640 0 0 {name=MDN L=4.71 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {N output diode, length trims the full N current (fitted)} 300 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 610 0 1 {name=l237 lab=zn}
C {lab_pin.sym} 300 640 0 0 {name=l238 lab=zn}
C {lab_pin.sym} 340 670 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 340 640 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 640 0 0 {name=MON_1 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {N output, 3 small units keep the off leakage under 1 nA at ff, 70 C} 620 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 610 0 1 {name=l241 lab=bias_n}
C {lab_pin.sym} 620 640 0 0 {name=l242 lab=zn}
C {lab_pin.sym} 660 670 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 660 640 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 640 0 0 {name=MON_2 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 610 0 1 {name=l245 lab=bias_n}
C {lab_pin.sym} 940 640 0 0 {name=l246 lab=zn}
C {lab_pin.sym} 980 670 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 980 640 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 640 0 0 {name=MON_3 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 610 0 1 {name=l249 lab=bias_n}
C {lab_pin.sym} 1100 640 0 0 {name=l250 lab=zn}
C {lab_pin.sym} 1140 670 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 1140 640 0 1 {name=l252 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 640 0 0 {name=MDZP L=9.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {P dead zone, long single device near 0.02 uA (fitted length)} 1260 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 670 0 1 {name=l253 lab=zp}
C {lab_pin.sym} 1260 640 0 0 {name=l254 lab=pbias}
C {lab_pin.sym} 1300 610 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 1300 640 0 1 {name=l256 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 640 0 0 {name=MDP L=5.78 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {P output diode, length trims the full P current (fitted)} 1580 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 670 0 1 {name=l257 lab=zp}
C {lab_pin.sym} 1580 640 0 0 {name=l258 lab=zp}
C {lab_pin.sym} 1620 610 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 1620 640 0 1 {name=l260 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 640 0 0 {name=MOP_1 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {P output, 6 small units keep the off leakage under 1 nA at ff, 70 C} 1900 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 1940 670 0 1 {name=l261 lab=bias_p}
C {lab_pin.sym} 1900 640 0 0 {name=l262 lab=zp}
C {lab_pin.sym} 1940 610 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 1940 640 0 1 {name=l264 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 640 0 0 {name=MOP_2 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2260 670 0 1 {name=l265 lab=bias_p}
C {lab_pin.sym} 2220 640 0 0 {name=l266 lab=zp}
C {lab_pin.sym} 2260 610 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 2260 640 0 1 {name=l268 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 640 0 0 {name=MOP_3 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 670 0 1 {name=l269 lab=bias_p}
C {lab_pin.sym} 2380 640 0 0 {name=l270 lab=zp}
C {lab_pin.sym} 2420 610 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 2420 640 0 1 {name=l272 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 640 0 0 {name=MOP_4 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2580 670 0 1 {name=l273 lab=bias_p}
C {lab_pin.sym} 2540 640 0 0 {name=l274 lab=zp}
C {lab_pin.sym} 2580 610 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 2580 640 0 1 {name=l276 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 640 0 0 {name=MOP_5 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2740 670 0 1 {name=l277 lab=bias_p}
C {lab_pin.sym} 2700 640 0 0 {name=l278 lab=zp}
C {lab_pin.sym} 2740 610 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 2740 640 0 1 {name=l280 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2880 640 0 0 {name=MOP_6 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2900 670 0 1 {name=l281 lab=bias_p}
C {lab_pin.sym} 2860 640 0 0 {name=l282 lab=zp}
C {lab_pin.sym} 2900 610 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 2900 640 0 1 {name=l284 lab=vdd}
