ac: passband gain over the input common mode, and the cutoff at mid-rail
.include $ROOT/spice/gm_r2r.sp
.include $ROOT/spice/diverserailfilter.sp
.include $ROOT/benches/fixture.sp

vdd vdd 0 {vdd}
xdut inp inn outp outn ib rst_n test_en tstp tstn ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5
+ n1p n1n n1p n1n outp outn vdd 0
+ diverserailfilter_core

* The controller stays in reset through this sweep, so test_en is held low here. Icarus in
* d_cosim stops after about 60 restarts in one ngspice process, fewer than the sweep's analyses.
vtest test_en 0 0

vip ip_src 0 dc {vdd/2} ac 0.5
vin in_src 0 dc {vdd/2} ac 0.5 180
vsclk sclk_src 0 0
vsdi sdi_src 0 0
vrst rst_src 0 0

.control
set num_threads=1
save outp outn vdd
setplot const
let supply = 0
let step = 0.025
let count = 0
let index = 0
let common = 0
op
setplot const
let supply = op1.v(vdd)
let count = floor(supply / step)
echo "acmid $&supply"

* the grid, then mid-rail, then VDD itself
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
  alter vip dc = $&common
  alter vin dc = $&common
  ac lin 1 10k 10k
  let gain = mag(v(outp) - v(outn))
  echo "acpoint $&const.common $&gain"
  setplot const
  destroy all
  let index = index + 1
end

* cutoff at mid-rail
setplot const
let common = supply / 2
alter vip dc = $&common
alter vin dc = $&common
ac dec 200 1k 3meg
let response = db(v(outp) - v(outn))
let passband = response[0]
let relative = response - passband
meas ac fc_hz when relative=-3 fall=1
let fc_khz = fc_hz / 1000
echo "fc_khz = $&fc_khz"
echo "passband_db = $&passband"
.endc
.end
