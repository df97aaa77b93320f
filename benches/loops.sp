loops: 50 mV differential input step into a low-impedance load, gm_r2r alone
.include $ROOT/spice/gm_r2r.sp
.include $ROOT/benches/gm_fixture.sp

vdd vdd 0 {vdd}
xg inp inn outp outn vcm vref ib ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 sn1 sn2 sp1 sp2 vdd 0 gm_r2r
vcm vcm 0 0.3
vip ip_src 0 pwl(0 0.3 1u 0.3 1.01u 0.325)
vin in_src 0 pwl(0 0.3 1u 0.3 1.01u 0.275)

.control
set num_threads=1
save vdd vop#branch von#branch
setplot const
let supply = 0
op
setplot const
let supply = op1.v(vdd)
destroy all
let points = vector(6)
let points[0] = 0.3
let points[1] = supply / 2
let points[2] = supply - 0.3
let points[3] = 0.70
let points[4] = 0.75
let points[5] = 0.80
let index = 0
while index < 6
  setplot const
  let common = points[index]
  let upper = common + 0.025
  let lower = common - 0.025
  alter vcm dc = $&common
  alter @vip[pwl] = [ 0 $&common 1u $&common 1.01u $&upper ]
  alter @vin[pwl] = [ 0 $&common 1u $&common 1.01u $&lower ]
  tran 2n 20u 0 5n
  let current = (i(vop) - i(von)) / 2
  meas tran before find current at=0.95u
  meas tran peak max current from=1u to=20u
  meas tran final avg current from=15u to=20u
  let overshoot = (peak - final) / (final - before) * 100
  let step_ua = (final - before) * 1e6
  echo "looppoint $&const.common $&overshoot $&step_ua"
  setplot const
  destroy all
  let index = index + 1
end
.endc
.end
