review: cell-level runs for the design review's findings R2, R4, R5, R6, R17, R18 and D7
.include $ROOT/spice/gm_r2r.sp
.include $ROOT/spice/diverserailfilter.sp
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

* the filter at mid-rail, only for its own vref_in replica: its supply is switched off once
* the replica has been read, so the sweeps below solve the filter's nodes at 0 V
vfdd fdd 0 {vdd}
xfilter fin fin fout_p fout_n fib frst ftest ftst_p ftst_n 0 0 0 0 0 fdd
+ fn1p fn1n fn1p fn1n fout_p fout_n fdd 0 diverserailfilter_core
vfin fin 0 {vdd/2}
ifib 0 fib 1u
vfrst frst 0 0
vftest ftest 0 0
vftstp ftst_p 0 {vdd/2}
vftstn ftst_n 0 {vdd/2}

.control
set num_threads=1
save vdd ip_src vmeas_n#branch vmeas_p#branch vop#branch von#branch xfilter.vref_in
setplot const
let supply = 0
op
setplot const
let supply = op1.v(vdd)
let replica = op1.v(xfilter.vref_in)
echo "vref_in_v = $&replica"
destroy all
alter vfdd dc = 0
alter vfin dc = 0
alter ifib dc = 0
alter vftstp dc = 0
alter vftstn dc = 0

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

* R5: smallest Vds - Vdsat of the level-shifter sources over vcm, vref on the replica,
* 10 mV steps across the handover and 50 mV elsewhere
alter vrs dc = $&replica
let common = 0
while common <= supply + 1e-9
  setplot const
  alter vcm dc = $&common
  alter vip dc = $&common
  op
  let n5 = @m.xn.xm5.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xn.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let n6 = @m.xn.xm6.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xn.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let p5 = @m.xp.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xp.xm5.msky130_fd_pr__nfet_01v8[vdsat]
  let p6 = @m.xp.xm6.msky130_fd_pr__nfet_01v8[vds] - @m.xp.xm6.msky130_fd_pr__nfet_01v8[vdsat]
  let share_n = i(vmeas_n) * 1e6
  let share_p = i(vmeas_p) * 1e6
  echo "shifterpoint $&const.common $&n5 $&n6 $&p5 $&p6 $&share_n $&share_p"
  setplot const
  destroy all
  if abs(common - replica) < 0.155
    let common = common + 0.01
  else
    let common = common + 0.05
  end
end

* T3: the same at trim code 0, where the P current is lowest
alter vptrim5 dc = 0
let common = 0
while common <= supply + 1e-9
  setplot const
  alter vcm dc = $&common
  alter vip dc = $&common
  op
  let n5 = @m.xn.xm5.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xn.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let n6 = @m.xn.xm6.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xn.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let p5 = @m.xp.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xp.xm5.msky130_fd_pr__nfet_01v8[vdsat]
  let p6 = @m.xp.xm6.msky130_fd_pr__nfet_01v8[vds] - @m.xp.xm6.msky130_fd_pr__nfet_01v8[vdsat]
  let share_n = i(vmeas_n) * 1e6
  let share_p = i(vmeas_p) * 1e6
  echo "shifterzero $&const.common $&n5 $&n6 $&p5 $&p6 $&share_n $&share_p"
  setplot const
  destroy all
  if abs(common - replica) < 0.155
    let common = common + 0.01
  else
    let common = common + 0.05
  end
end

alter vptrim5 dc = $&supply

* D7: the N output at VDD/2 and at VDD, whose ratio is the N share at mid-rail
setplot const
alter vcm dc = $&half
alter vip dc = $&half
op
let n_ua = i(vmeas_n) * 1e6
echo "nshare $&const.half $&n_ua"
setplot const
destroy all
alter vcm dc = $&supply
alter vip dc = $&supply
op
let n_ua = i(vmeas_n) * 1e6
echo "nshare $&const.supply $&n_ua"
setplot const
destroy all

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
