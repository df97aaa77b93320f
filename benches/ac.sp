ac: passband gain over the input common mode after the P trim search, and the cutoff at mid-rail
.include $ROOT/spice/gm_r2r.sp
.include $ROOT/spice/diverserailfilter.sp
.include $ROOT/benches/fixture.sp

vdd vdd 0 {vdd}
xdut inp inn outp outn ib rst_n test_en tstp tstn ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5
+ n1p n1n n1p n1n outp outn vdd 0
+ diverserailfilter_core

* The co-simulated controller allows one analysis per run, so test_en comes from a source here.
* It is low for the measurement and raised only by the trim search.
vtest test_en 0 0

* differential drive about a common mode, inn following vdiff inverted
vcmin cm_src 0 {vdd/2}
vdiff ip_src cm_src dc 0 ac 0.5
ediff in_src cm_src ip_src cm_src -1
vsclk sclk_src 0 0
vsdi sdi_src 0 0
vrst rst_src 0 0

* the tester's force units hold the pads at VDD/2
vforcep forcep 0 {vdd/2}
vforcen forcen 0 {vdd/2}
rforcep tstp forcep 100
rforcen tstn forcen 100
btemp trim_temp 0 v=temper

.include $ROOT/build/benches/trim_filter.inc

.control
save outp outn vdd xdut.vref_in
setplot const
let supply = 0
let vref = 0
let step = 0.025
let fine = 0.005
let count = 0
let index = 0
let common = 0
let start = 0
let covered = 0

* the corner, with the code the search found
let common = trim_corner_supply / 2
alter vcmin dc = $&common
op
let supply = v(vdd)
let vref = v(xdut.vref_in)
destroy $curplot
setplot const
let count = floor(supply / step)
echo "acmid $&supply"
echo "vref_in_v = $&vref"

* the 25 mV grid and VDD itself, less the points that the handover steps below cover
let index = 0
while index <= count + 1
  setplot const
  let common = index * step
  if index = count + 1
    let common = supply
  end
  let covered = 0
  if common > vref - 0.15
    if common < vref + 0.15
      let covered = 1
    end
  end
  if covered = 0
    alter vcmin dc = $&common
    ac lin 1 10k 10k
    let gain = mag(v(outp) - v(outn))
    echo "acpoint $&const.common $&gain"
    destroy $curplot
  end
  setplot const
  let index = index + 1
end

* 5 mV steps across the handover, where its features are 10 to 20 mV wide
setplot const
let start = vref - 0.15
let count = floor(0.3 / fine + 0.5)
let index = 0
while index <= count
  setplot const
  let common = start + index * fine
  if common >= 0
    if common <= supply
      alter vcmin dc = $&common
      ac lin 1 10k 10k
      let gain = mag(v(outp) - v(outn))
      echo "acfine $&const.common $&gain"
      destroy $curplot
    end
  end
  setplot const
  let index = index + 1
end

* mid-rail: the reference, and the cutoff
setplot const
let common = supply / 2
alter vcmin dc = $&common
ac dec 200 1k 3meg
let response = db(v(outp) - v(outn))
let passband = response[0]
let relative = response - passband
meas ac fc_hz when relative=-3 fall=1
let fc_khz = fc_hz / 1000
let gain = mag(v(outp) - v(outn))
let reference = gain[0]
echo "acmidpoint $&const.common $&reference"
echo "fc_khz = $&fc_khz"
echo "passband_db = $&passband"
.endc
.end
