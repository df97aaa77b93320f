cells: sqn and sqp at their design currents, with the bare input quads beside them
* Every cell is driven from one differential sweep vd around its own common mode, and its
* outputs are held at vcmo (0.6 VDD), where the integrator nodes sit. The bare quads' drains
* are held 0.2 V from the far rail, so that they stay saturated.
.param vdd_cm_n = {vdd - 0.3}
.param in_bias = 0.8u
.param ip_bias = 1.57u

vdd vdd 0 {vdd}
vout vout 0 {0.6 * vdd}
vbout_n vbout_n 0 {vdd - 0.2}
vbout_p vbout_p 0 0.2
vd vd 0 dc 0 ac 1
vcmn cmn 0 {vdd - 0.3}
vcmp cmp 0 0.3

* input quads alone, sizes as in sqn and sqp: the level shifters get the current that M3 carries
* in the cell at the same corner, and an ideal transconductor on the shunt node stands in for
* each cell's loop.
* The 10 pF makes that loop's pole dominant, or the transient below rings.
.subckt bare_n inp inn outp outn d3 d4 vdd vss
XM1 outp inp s1 s1 sky130_fd_pr__nfet_01v8_lvt L=8 W=1.08 nf=1 ad=0.31 as=0.31 pd=2.74 ps=2.74
XM2 outn inn s2 s2 sky130_fd_pr__nfet_01v8_lvt L=8 W=1.08 nf=1 ad=0.31 as=0.31 pd=2.74 ps=2.74
XM3 d3 inn s1 s1 sky130_fd_pr__nfet_01v8_lvt L=8 W=1.08 nf=1 ad=0.31 as=0.31 pd=2.74 ps=2.74
XM4 d4 inp s2 s2 sky130_fd_pr__nfet_01v8_lvt L=8 W=1.08 nf=1 ad=0.31 as=0.31 pd=2.74 ps=2.74
vhold hold vss {vdd - 0.4}
g9 s1 vss d3 hold 100u
g10 s2 vss d4 hold 100u
c3 d3 vss 10p
c4 d4 vss 10p
.ends bare_n

.subckt bare_p inp inn outp outn d3 d4 vdd vss
XM1 outp inp s1 s1 sky130_fd_pr__pfet_01v8_lvt L=4.5 W=1.05 nf=1 ad=0.30 as=0.30 pd=2.68 ps=2.68
XM2 outn inn s2 s2 sky130_fd_pr__pfet_01v8_lvt L=4.5 W=1.05 nf=1 ad=0.30 as=0.30 pd=2.68 ps=2.68
XM3 d3 inn s1 s1 sky130_fd_pr__pfet_01v8_lvt L=4.5 W=1.05 nf=1 ad=0.30 as=0.30 pd=2.68 ps=2.68
XM4 d4 inp s2 s2 sky130_fd_pr__pfet_01v8_lvt L=4.5 W=1.05 nf=1 ad=0.30 as=0.30 pd=2.68 ps=2.68
vhold hold vss 0.4
g9 vdd s1 hold d3 100u
g10 vdd s2 hold d4 100u
c3 d3 vss 10p
c4 d4 vss 10p
.ends bare_p

* N cell and its bare quad
ibn bn_src 0 {in_bias}
rbn bn_src 0 100meg
vbn bias_n bn_src 0
enp inp_n cmn vd 0 0.5
enn inn_n cmn vd 0 -0.5
vnp vout onp 0
vnn vout onn 0
xn inp_n inn_n onp onn bias_n sn1 sn2 vdd 0 sqn
vbnp vbout_n obnp 0
vbnn vbout_n obnn 0
ibn3 vdd bnd3 {in_bias}
ibn4 vdd bnd4 {in_bias}
xbn inp_n inn_n obnp obnn bnd3 bnd4 vdd 0 bare_n

* P cell and its bare quad
ibp 0 bp_src {ip_bias}
rbp bp_src 0 100meg
vbp bp_src bias_p 0
epp inp_p cmp vd 0 0.5
epn inn_p cmp vd 0 -0.5
vpp vout opp 0
vpn vout opn 0
xp inp_p inn_p opp opn bias_p sp1 sp2 vdd 0 sqp
vbpp vbout_p obpp 0
vbpn vbout_p obpn 0
ibp3 bpd3 0 {ip_bias}
ibp4 bpd4 0 {ip_bias}
xbp inp_p inn_p obpp obpn bpd3 bpd4 vdd 0 bare_p

* off state: at 20 us the bias goes and one input moves to the rail that starves the cell
* No bleed resistor on the N bias: one to ground would leave about 13 nA, where the cell still
* works and the clamp rightly stays open.
vddno vddno 0 {vdd}
inoff nof_src 0 pwl(0 {in_bias} 20u {in_bias} 21u 0)
vnoff bias_noff nof_src 0
vinoff inp_noff 0 pwl(0 {vdd / 2} 20u {vdd / 2} 21u 0)
vinnoff inn_noff 0 {vdd / 2}
vnoffp vout onoffp 0
vnoffn vout onoffn 0
xnoff inp_noff inn_noff onoffp onoffn bias_noff snoff1 snoff2 vddno 0 sqn

vddpo vddpo 0 {vdd}
ipoff 0 pof_src pwl(0 {ip_bias} 20u {ip_bias} 21u 0)
rpoff pof_src 0 100meg
vpoff pof_src bias_poff 0
vipoff inp_poff 0 pwl(0 0.3 20u 0.3 21u {vdd})
vinpoff inn_poff 0 0.3
vpoffp vout opoffp 0
vpoffn vout opoffn 0
xpoff inp_poff inn_poff opoffp opoffn bias_poff spoff1 spoff2 vddpo 0 sqp

.control
set num_threads=1
save vdd vd vnp#branch vnn#branch vbnp#branch vbnn#branch vpp#branch vpn#branch
+ vbpp#branch vbpn#branch vddno#branch vddpo#branch vnoffp#branch vnoffn#branch
+ vpoffp#branch vpoffn#branch xn.k xp.k1 xp.k2
setplot const
let supply = 0
op
let shift_n = abs(@m.xn.xm3.msky130_fd_pr__nfet_01v8_lvt[id])
let shift_p = abs(@m.xp.xm3.msky130_fd_pr__pfet_01v8_lvt[id])
alter ibn3 dc = $&shift_n
alter ibn4 dc = $&shift_n
alter ibp3 dc = $&shift_p
alter ibp4 dc = $&shift_p
echo "shiftcurrent $&shift_n $&shift_p"
setplot const
let supply = op1.v(vdd)
destroy all

* gate-drain margins of the input pair and the level shifter at each cell's rail
alter vcmn dc = $&supply
alter vcmp dc = 0
op
let n1 = @m.xn.xm1.msky130_fd_pr__nfet_01v8_lvt[vth] - @m.xn.xm1.msky130_fd_pr__nfet_01v8_lvt[vgs] + @m.xn.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]
let n3 = @m.xn.xm3.msky130_fd_pr__nfet_01v8_lvt[vth] - @m.xn.xm3.msky130_fd_pr__nfet_01v8_lvt[vgs] + @m.xn.xm3.msky130_fd_pr__nfet_01v8_lvt[vds]
let p1 = @m.xp.xm1.msky130_fd_pr__pfet_01v8_lvt[vth] - @m.xp.xm1.msky130_fd_pr__pfet_01v8_lvt[vgs] + @m.xp.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]
let p3 = @m.xp.xm3.msky130_fd_pr__pfet_01v8_lvt[vth] - @m.xp.xm3.msky130_fd_pr__pfet_01v8_lvt[vgs] + @m.xp.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]
echo "railmargin $&n1 $&n3 $&p1 $&p3"
let clamp_n = v(xn.k)
let clamp_p = supply - min(v(xp.k1), v(xp.k2))
echo "clampgate $&clamp_n $&clamp_p"
destroy all

* transfer at the rails
dc vd -0.2 0.2 0.005
let cell_n = (i(vnp) - i(vnn)) / 2
let cell_p = (i(vpp) - i(vpn)) / 2
wrdata transfer_rail.txt cell_n cell_p
destroy all

* transfer and phase at the working points (VDD - 0.3 V for N, 0.3 V for P)
let high = supply - 0.3
alter vcmn dc = $&high
alter vcmp dc = 0.3
dc vd -0.2 0.2 0.005
let cell_n = (i(vnp) - i(vnn)) / 2
let cell_p = (i(vpp) - i(vpn)) / 2
let bare_n = (i(vbnp) - i(vbnn)) / 2
let bare_p = (i(vbpp) - i(vbpn)) / 2
wrdata transfer_work.txt cell_n cell_p bare_n bare_p
destroy all

ac lin 1 250k 250k
let out_n = i(vnp) - i(vnn)
let out_p = i(vpp) - i(vpn)
let pn = 180 / pi * cph(out_n)
let pp = 180 / pi * cph(out_p)
echo "cellphase $&pn $&pp"
destroy all

* off state, 40 us and 1 ms after the bias has gone
tran 0.1u 1.02m 0 1u
let idd_n = -i(vddno)
let idd_p = -i(vddpo)
let iout_n = (i(vnoffp) - i(vnoffn)) / 2
let iout_p = (i(vpoffp) - i(vpoffn)) / 2
meas tran on_n find idd_n at=19u
meas tran on_p find idd_p at=19u
meas tran off_n find idd_n at=60u
meas tran off_p find idd_p at=60u
meas tran out_n find iout_n at=60u
meas tran out_p find iout_p at=60u
meas tran late_n find idd_n at=1.02m
meas tran late_p find idd_p at=1.02m
echo "offstate $&on_n $&on_p $&off_n $&off_p $&out_n $&out_p $&late_n $&late_p"
echo "cellsupply $&supply"
.endc
.end
