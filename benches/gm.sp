gm: small-signal gm of gm_r2r over the input common mode after the P trim search
.include $ROOT/spice/gm_r2r.sp
.include $ROOT/benches/gm_fixture.sp

vdd vdd 0 {vdd}
xg inp inn outp outn cm_src vref ib ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 sn1 sn2 sp1 sp2 vdd 0
+ gm_r2r

* differential drive about a common mode, inn following vdiff inverted
vcmin cm_src 0 {vdd/2}
vdiff ip_src cm_src dc 0 ac 0.5
ediff in_src cm_src ip_src cm_src -1

.include $ROOT/build/benches/trim_cell.inc

.control
save vdd vop#branch von#branch
setplot const
let supply = trim_corner_supply
* 25 mV steps from 0 V to VDD, 5 mV steps over the handover reference +- 0.15 V, then mid-rail
* and VDD
let grid = 0.025
let fine = 0.005
let low = @vref[dc] - 0.15
let high = @vref[dc] + 0.15
let coarse = floor(supply / grid)
let count = coarse + 1 + floor((high - low) / fine + 1e-6) + 1 + 2
let points = vector(count) * 0
let used = 0
let index = 0
while index <= coarse
  let common = index * grid
  if common < low - 1e-9
    let points[used] = common
    let used = used + 1
  end
  if common > high + 1e-9
    let points[used] = common
    let used = used + 1
  end
  let index = index + 1
end
let index = 0
while index <= floor((high - low) / fine + 1e-6)
  let points[used] = low + index * fine
  let used = used + 1
  let index = index + 1
end
let points[used] = supply / 2
let points[used + 1] = supply
let used = used + 2
echo "gmmid $&supply"
let index = 0
while index < used
  setplot const
  let common = points[index]
  alter vcmin dc = $&common
  ac lin 1 1k 1k
  let gm_us = real(i(vop) - i(von)) / 2 * 1e6
  echo "gmpoint $&const.common $&gm_us"
  destroy $curplot
  let index = index + 1
end
.endc

.include $ROOT/build/benches/trim_cell_recheck.inc
.end
