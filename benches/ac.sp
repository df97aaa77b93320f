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

* differential drive about a common mode, inn following vdiff inverted: a 10 kHz tone of
* 10 mV peak differential in the transient, 1 V differential in AC analyses
vcmin cm_src 0 dc {vdd/2} pwl(0 {vdd/2})
vdiff ip_src cm_src dc 0 ac 0.5 sin(0 5m 10k 0)
ediff in_src cm_src ip_src cm_src -1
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
save ip_src in_src outp outn vdd xdut.vref_in
setplot const
let supply = 0
let vref = 0
let common = 0

* the corner, with the code the search found: the mid-rail operating point gives vref_in
let common = trim_corner_supply / 2
alter vcmin dc = $&common
op
let supply = v(vdd)
let vref = v(xdut.vref_in)
destroy $curplot
setplot const
echo "acmid $&supply"
echo "vref_in_v = $&vref"

* mid-rail: the cutoff, and the gain at 10 kHz by AC as a check on the transient below
let common = supply / 2
ac dec 50 1k 3meg
let response = db(v(outp) - v(outn))
let passband = response[0]
let relative = response - passband
meas ac fc_hz when relative=-3 fall=1
let fc_khz = fc_hz / 1000
echo "fc_khz = $&fc_khz"
echo "passband_db = $&passband"
destroy $curplot
setplot const
ac lin 1 10k 10k
let gain = mag(v(outp) - v(outn))
echo "ac10kmid $&const.common $&gain"
destroy $curplot
setplot const

* Gain at 10 kHz over the input common mode, from one transient: the common mode is held at
* each point for a settling time and one period of the tone, then moved to the next point.
* Points: mid-rail first (the reference), then 0 V to VDD on a 25 mV grid with both ends, and
* 5 mV steps over vref_in +- 0.15 V, where the handover lies. Each point costs one period of the
* tone from the last solution, where an operating point from scratch costs several.
let t_move = 20e-6
let t_settle = 30e-6
let t_period = 100e-6
let t_first = 200e-6
let grid = 0.025
let fine = 0.005
let low = vref - 0.15
let high = vref + 0.15
if low < 0
  let low = 0
end
if high > supply
  let high = supply
end
let count = floor(low / grid) + 1 + floor((high - low) / fine + 1e-6) + 1 + floor((supply - high) / grid) + 2
let schedule = vector(4 * count + 8)
let level = common
let schedule[0] = 0
let schedule[1] = level
let pairs = 1
let window_common = vector(count + 2)
let window_start = vector(count + 2)
let windows = 1
* mid-rail, measured from the start
let now = t_settle + t_period
echo "acpoint $&level $&t_settle $&now"
let window_common[0] = level
let window_start[0] = t_settle
let next = 0
let step = 0
let index = 0
let stage = 0
while stage < 4
  if stage = 0
    let next = index * grid
    if next >= low - 1e-9
      let stage = 1
      let index = 0
    end
  end
  if stage = 1
    let next = low + index * fine
    if next > high + 1e-9
      let stage = 2
      let index = floor(high / grid) + 1
    end
  end
  if stage = 2
    let next = index * grid
    if next > supply - 1e-9
      let stage = 3
      let next = supply
    end
  end
  let step = t_move
  if pairs = 1
    let step = t_first
  end
  let schedule[2 * pairs] = now
  let schedule[2 * pairs + 1] = level
  let schedule[2 * pairs + 2] = now + step
  let schedule[2 * pairs + 3] = next
  let pairs = pairs + 2
  let level = next
  let t_start = now + step + t_settle
  let now = t_start + t_period
  echo "acpoint $&level $&t_start $&now"
  let window_common[windows] = level
  let window_start[windows] = t_start
  let windows = windows + 1
  let index = index + 1
  if stage = 3
    let stage = 4
  end
end
let used = vector(2 * pairs)
let k = 0
while k < 2 * pairs
  let used[k] = schedule[k]
  let k = k + 1
end
alter @vcmin[pwl] = used
let window_gain = vector(windows)
let deviation = vector(windows)
let first = 0
let best = 0
let pick = 0
echo "acpoints $&pairs $&now"
tran 4u $&now 0 4u
wrdata ac_tran.txt v(ip_src) - v(in_src) v(outp) - v(outn)

* The transient lags the static gain where the gain changes fastest, at the edges of the
* handover notch, so the windows that deviate most from mid-rail are measured again by an
* operating point and an AC analysis. They are ranked here on the transient resampled every
* 4 us, one period being 25 samples; the post script measures every window exactly.
linearize v(ip_src) v(in_src) v(outp) v(outn)
let index = 0
while index < windows
  let first = floor(window_start[index] / 4e-6)
  let phase = 2 * pi * 10e3 * time[first, first + 24]
  let source = v(ip_src)[first, first + 24] - v(in_src)[first, first + 24]
  let response = v(outp)[first, first + 24] - v(outn)[first, first + 24]
  let window_gain[index] = sqrt(mean(response * sin(phase))^2 + mean(response * cos(phase))^2) / sqrt(mean(source * sin(phase))^2 + mean(source * cos(phase))^2)
  let index = index + 1
end
let deviation = abs(db(window_gain / window_gain[0]))
let deviation[0] = -1
while pick < 4
  let best = 0
  let index = 1
  while index < windows
    if deviation[index] > deviation[best]
      let best = index
    end
    let index = index + 1
  end
  let common = window_common[best]
  alter vcmin dc = $&common
  ac lin 1 10k 10k
  let gain = mag(v(outp) - v(outn))
  echo "acstatic $&const.common $&gain"
  destroy $curplot
  let deviation[best] = -1
  let pick = pick + 1
end
.endc
.end
