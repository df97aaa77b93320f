idd: supply current from a transient at input common mode 0 V, VDD/2 and VDD
.include $ROOT/spice/gm_r2r.sp
.include $ROOT/spice/diverserailfilter.sp
.include $ROOT/benches/fixture.sp

vdd vdd 0 {vdd}
xdut inp inn outp outn ib sclk sdi rst_n tstp tstn vdd 0 diverserailfilter

vip ip_src 0 0
vin in_src 0 0
vsclk sclk_src 0 0
vsdi sdi_src 0 0
vrst rst_src 0 0

.control
set num_threads=1
save vdd#branch
setplot const
let index = 0
while index < 3
  setplot const
  let common = index * {vdd} / 2
  alter vip dc = $&common
  alter vin dc = $&common
  tran 100n 40u 0 100n
  meas tran idd_avg avg i(vdd) from=20u to=40u
  let idd_ua = -idd_avg * 1e6
  echo "iddpoint $&const.common $&idd_ua"
  setplot const
  destroy all
  let index = index + 1
end
.endc
.end
