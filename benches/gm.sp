gm: small-signal gm of gm_r2r over the input common mode after the P trim search, 10 mV steps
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
let step = 0.01
let count = floor(supply / step)
let index = 0
let common = 0
echo "gmmid $&supply"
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
