noise: input-referred noise from 100 Hz to 1 MHz over the input common mode, after the P trim search
.include $ROOT/spice/gm_r2r.sp
.include $ROOT/spice/diverserailfilter.sp
.include $ROOT/benches/fixture.sp

vdd vdd 0 {vdd}
xdut inp inn outp outn ib rst_n test_en tstp tstn ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5
+ n1p n1n n1p n1n outp outn vdd 0
+ diverserailfilter_core

* The co-simulated controller allows one analysis per run, so test_en comes from a source here.
* It is low for the noise analyses and raised only by the trim search.
vtest test_en 0 0

* one floating differential source on the common mode
vcmin in_src 0 dc {vdd/2}
vsig ip_src in_src dc 0 ac 1
vsclk sclk_src 0 0
vsdi sdi_src 0 0
vrst rst_src 0 0

* the tester's force units hold the pads at VDD/2
vforcep forcep 0 {vdd/2}
vforcen forcen 0 {vdd/2}
rforcep tstp forcep 100
rforcen tstn forcen 100

.include $ROOT/build/benches/trim_filter.inc

.control
* ngspice has no noise analysis with KLU
option sparse
setplot const
let supply = trim_corner_supply
let common = 0
let worst_uv = 0
let worst_common = 0

* 0 V to VDD in an even number of equal steps of at most 0.15 V, so that VDD/2 is a point
let steps = 2 * floor(supply / 0.3 - 1e-9) + 2
let index = 0
while index <= steps
  let common = supply * index / steps
  alter vcmin dc = $&common
  noise v(outp,outn) vsig dec 20 100 1meg
  let noise_uv = inoise_total * 1e6
  let output_uv = onoise_total * 1e6
  echo "noisepoint $&const.common $&noise_uv $&output_uv"
  if const.index = const.steps / 2
    echo "in_noise_uvrms = $&noise_uv"
    echo "out_noise_uvrms = $&output_uv"
  end
  if noise_uv > const.worst_uv
    let const.worst_uv = noise_uv
    let const.worst_common = const.common
  end
  destroy all
  setplot const
  let index = index + 1
end
echo "in_noise_worst_uvrms = $&worst_uv"
echo "in_noise_worst_cm_v = $&worst_common"
.endc
.end
