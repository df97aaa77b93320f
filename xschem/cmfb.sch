v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-mode feedback: NMOS differential-difference sense of (sensep + sensen)/2 against vcm, PMOS injection into inp and inn. The filter ties the sense gates to inp and inn; they are separate pins so that a bench can break the loop there.} 0 -420 0 0 0.3 0.3 {}
T {ports} -400 -300 0 0 0.25 0.25 {}
C {iopin.sym} -400 -240 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -200 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 -240 0 0 {name=p7 lab=sensep}
C {ipin.sym} -600 -200 0 0 {name=p8 lab=sensen}
C {ipin.sym} -600 -160 0 0 {name=p3 lab=vcm}
C {ipin.sym} -600 -120 0 0 {name=p4 lab=ib}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p6 lab=vss}
T {bias and tails} 0 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MIB1 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1 uA diode, two W = 1 units so that every mirror here is built of one unit; L = 16 for a low gm at 0.5 uA, since the sinks' noise is differential at the nodes} 40 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MT1 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail 0.5 uA} 240 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -230 0 0 {name=l5 lab=tail1}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 220 -170 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 -200 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MT2 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail 0.5 uA} 440 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -230 0 0 {name=l9 lab=tail2}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 420 -170 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 -200 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MSP1 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {fixed 1 uA sink, two units, balances the injection} 640 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -230 0 0 {name=l13 lab=inp}
C {lab_pin.sym} 580 -200 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 620 -170 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 -200 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MSN1 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -230 0 0 {name=l17 lab=inn}
C {lab_pin.sym} 780 -200 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 820 -170 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 820 -200 0 0 {name=l20 lab=vss}
T {sense pairs} 0 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MA L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {regular Vt keeps the tails in saturation at vcmo} 40 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 0 {name=l21 lab=sum}
C {lab_pin.sym} -20 60 0 0 {name=l22 lab=sensep}
C {lab_pin.sym} 20 90 0 0 {name=l23 lab=tail1}
C {lab_pin.sym} 20 60 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MB L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 30 0 0 {name=l25 lab=ctrl}
C {lab_pin.sym} 180 60 0 0 {name=l26 lab=vcm}
C {lab_pin.sym} 220 90 0 0 {name=l27 lab=tail1}
C {lab_pin.sym} 220 60 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MC L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 30 0 0 {name=l29 lab=sum}
C {lab_pin.sym} 380 60 0 0 {name=l30 lab=sensen}
C {lab_pin.sym} 420 90 0 0 {name=l31 lab=tail2}
C {lab_pin.sym} 420 60 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MD L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 30 0 0 {name=l33 lab=ctrl}
C {lab_pin.sym} 580 60 0 0 {name=l34 lab=vcm}
C {lab_pin.sym} 620 90 0 0 {name=l35 lab=tail2}
C {lab_pin.sym} 620 60 0 0 {name=l36 lab=vss}
T {loads and injection} 0 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=MPS L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {dummy load, matches MPC} 40 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 230 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l38 lab=sum}
C {lab_pin.sym} 20 290 0 0 {name=l39 lab=sum}
C {lab_pin.sym} 20 260 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 260 0 0 {name=MPC L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {control diode, 0.5 uA at balance} 240 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 230 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 180 260 0 0 {name=l42 lab=ctrl}
C {lab_pin.sym} 220 290 0 0 {name=l43 lab=ctrl}
C {lab_pin.sym} 220 260 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 260 0 0 {name=MIP1 L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {injection into inp, two units of MPC for +-1 uA of range} 440 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 230 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 380 260 0 0 {name=l46 lab=ctrl}
C {lab_pin.sym} 420 290 0 0 {name=l47 lab=inp}
C {lab_pin.sym} 420 260 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 260 0 0 {name=MIN1 L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 230 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 580 260 0 0 {name=l50 lab=ctrl}
C {lab_pin.sym} 620 290 0 0 {name=l51 lab=inn}
C {lab_pin.sym} 620 260 0 0 {name=l52 lab=vdd}
T {compensation} 0 380 0 0 0.25 0.25 {}
T {The node's own common-mode capacitance is only parasitic, so these set the loop's dominant pole whatever the load.} 0 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 500 0 0 {name=CCP model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=l53 lab=inp}
C {lab_pin.sym} 200 530 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 500 0 0 {name=CCN model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l55 lab=inn}
C {lab_pin.sym} 400 530 0 0 {name=l56 lab=vss}
T {Mirror ratios here come from unit counts, not from W. At W = 1 the narrow-width Vt shift makes a device carry about 14 % less than half of a W = 2 one.} 1000 -360 0 0 0.2 0.2 {}
T {second units} 1000 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MIB2 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -230 0 0 {name=l57 lab=ib}
C {lab_pin.sym} 980 -200 0 0 {name=l58 lab=ib}
C {lab_pin.sym} 1020 -170 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1020 -200 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MSP2 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -230 0 0 {name=l61 lab=inp}
C {lab_pin.sym} 1180 -200 0 0 {name=l62 lab=ib}
C {lab_pin.sym} 1220 -170 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 -200 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=MSN2 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -230 0 0 {name=l65 lab=inn}
C {lab_pin.sym} 1380 -200 0 0 {name=l66 lab=ib}
C {lab_pin.sym} 1420 -170 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1420 -200 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 260 0 0 {name=MIP2 L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 230 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 780 260 0 0 {name=l70 lab=ctrl}
C {lab_pin.sym} 820 290 0 0 {name=l71 lab=inp}
C {lab_pin.sym} 820 260 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 260 0 0 {name=MIN2 L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 230 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 980 260 0 0 {name=l74 lab=ctrl}
C {lab_pin.sym} 1020 290 0 0 {name=l75 lab=inn}
C {lab_pin.sym} 1020 260 0 0 {name=l76 lab=vdd}
