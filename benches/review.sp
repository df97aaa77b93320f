review: cell-level runs for the design review's findings R2, R4, R5, R6, R17 and R18
.include $ROOT/benches/gm_fixture.sp

* gm_r2r opened at its bias lines, to read the generator's two output currents
vdd vdd 0 {vdd}
xn inp inn outp outn bias_n sn1 sn2 vdd 0 sqn
xp inp inn outp outn bias_p sp1 sp2 vdd 0 sqp
xbias vcm vref_sweep ib ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 bias_n_gen bias_p_gen vdd 0 cmbias
vmeas_n bias_n bias_n_gen 0
vmeas_p bias_p_gen bias_p 0
vrs vref_sweep 0 0.75
vcm vcm 0 0.9
vip ip_src 0 0.9
* bench-only mirror of the positive input about vcm: a differential drive from one sweep
bin in_src 0 v = 2 * v(vcm) - v(ip_src)

.control
set num_threads=1
save vdd ip_src vmeas_n#branch vmeas_p#branch vop#branch von#branch
setplot const
let supply = 0
op
setplot const
let supply = op1.v(vdd)
destroy all

* R2 and R17: the integrators' P bias at vcm = VDD/2 with vref_int = 0.3 VDD
let half = supply / 2
let low_tap = 0.3 * supply
alter vcm dc = $&half
alter vip dc = $&half
alter vrs dc = $&low_tap
op
let p_bias_na = i(vmeas_p) * 1e9
echo "integrator_p_bias_na = $&p_bias_na"
setplot const
destroy all

* R6: generator outputs over vcm with vref = 0.75 V
alter vrs dc = 0.75
alter vip dc = 0
dc vcm 0 $&supply 0.01
let i_n = i(vmeas_n) * 1e6
let i_p = i(vmeas_p) * 1e6
meas dc p_at_zero_ua find i_p at=0
meas dc n_at_vdd_ua find i_n at=$&supply
meas dc p_past_handover_ua find i_p at=0.95
let p_past_na = p_past_handover_ua * 1000
echo "cmbias_p_at_0v_ua = $&p_at_zero_ua"
echo "cmbias_n_at_vdd_ua = $&n_at_vdd_ua"
echo "cmbias_p_at_0v95_na = $&p_past_na"
setplot const
destroy all

* R5: smallest Vds - Vdsat of the level-shifter sources over vcm
let common = 0
let margin_n = 1
let margin_p = 1
while common <= supply + 1e-9
  setplot const
  alter vcm dc = $&common
  alter vip dc = $&common
  op
  let n5 = @m.xn.xm5.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xn.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let n6 = @m.xn.xm6.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xn.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let p5 = @m.xp.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xp.xm5.msky130_fd_pr__nfet_01v8[vdsat]
  let p6 = @m.xp.xm6.msky130_fd_pr__nfet_01v8[vds] - @m.xp.xm6.msky130_fd_pr__nfet_01v8[vdsat]
  echo "shifterpoint $&const.common $&n5 $&n6 $&p5 $&p6"
  setplot const
  destroy all
  let common = common + 0.05
end

* R4 and R18: static transfer over +-0.2 V differential at 0.3 V, VDD/2 and VDD - 0.3 V
alter vrs dc = 0.75
setplot const
let common = 0.3
let start = common - 0.1
let stop = common + 0.1
alter vcm dc = $&common
dc vip $&start $&stop 0.0005
let current = (i(vop) - i(von)) / 2
wrdata transfer_low.txt current
destroy all

setplot const
let common = half
let start = common - 0.1
let stop = common + 0.1
alter vcm dc = $&common
dc vip $&start $&stop 0.0005
let current = (i(vop) - i(von)) / 2
wrdata transfer_mid.txt current
destroy all

setplot const
let common = supply - 0.3
let start = common - 0.1
let stop = common + 0.1
alter vcm dc = $&common
dc vip $&start $&stop 0.0005
let current = (i(vop) - i(von)) / 2
wrdata transfer_high.txt current
destroy all
echo "reviewsupply $&supply"
.endc
.end
