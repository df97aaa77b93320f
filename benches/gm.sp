gm: small-signal gm of gm_r2r over the input common mode, 10 mV steps from 0 V to VDD
.include $ROOT/spice/gm_r2r.sp
.include $ROOT/benches/gm_fixture.sp

vdd vdd 0 {vdd}
xg inp inn outp outn vcm vref ib ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 sn1 sn2 sp1 sp2 vdd 0 gm_r2r
vcm vcm 0 0
vip ip_src 0 dc 0 ac 0.5
vin in_src 0 dc 0 ac 0.5 180

.control
set num_threads=1
save vdd vop#branch von#branch
setplot const
let supply = 0
let step = 0.01
op
setplot const
let supply = op1.v(vdd)
let count = floor(supply / step)
echo "gmmid $&supply"
let index = 0
while index <= count + 2
  setplot const
  if index <= count
    let common = index * step
  end
  if index = count + 1
    let common = supply / 2
  end
  if index = count + 2
    let common = supply
  end
  alter vcm dc = $&common
  alter vip dc = $&common
  alter vin dc = $&common
  ac lin 1 1k 1k
  let gm_us = real(i(vop) - i(von)) / 2 * 1e6
  echo "gmpoint $&const.common $&gm_us"
  setplot const
  destroy all
  let index = index + 1
end
.endc
.end
