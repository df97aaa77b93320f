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
let common = 0
let half = 0.0025

* the corner, with the code the search found
let common = trim_corner_supply / 2
alter vcmin dc = $&common
op
let supply = v(vdd)
let vref = v(xdut.vref_in)
destroy $curplot
setplot const
echo "acmid $&supply"
echo "vref_in_v = $&vref"

* Differential gain over the common mode from DC sweeps at +-5 mV, each point starting from the
* last: an operating point from scratch costs about seven sweep points here. The whole range
* is swept in 5 mV steps, the handover's resolution, because points 10 mV or 25 mV apart do not
* converge from their neighbours as often and cost more in all. Only gm_in moves
* with the input common mode, and it sets the numerator of H(s) alone, so the gain at 10 kHz
* moves with the DC gain; the 10 kHz points further down check that.
let mid = supply / 2
alter vdiff dc = $&half
dc vcmin 0 $&supply 0.005
wrdata ac_grid_plus.txt v(outp) - v(outn)
destroy $curplot
dc vcmin $&supply $&supply 0.025
wrdata ac_top_plus.txt v(outp) - v(outn)
destroy $curplot
dc vcmin $&mid $&mid 0.025
wrdata ac_mid_plus.txt v(outp) - v(outn)
destroy $curplot
setplot const
let half = -0.0025
alter vdiff dc = $&half
dc vcmin 0 $&supply 0.005
wrdata ac_grid_minus.txt v(outp) - v(outn)
destroy $curplot
dc vcmin $&supply $&supply 0.025
wrdata ac_top_minus.txt v(outp) - v(outn)
destroy $curplot
dc vcmin $&mid $&mid 0.025
wrdata ac_mid_minus.txt v(outp) - v(outn)
destroy $curplot
setplot const
alter vdiff dc = 0

* 10 kHz at mid-rail, near both rails and at vref_in
setplot const
let common = 0.3
alter vcmin dc = $&common
ac lin 1 10k 10k
let gain = mag(v(outp) - v(outn))
echo "ac10k $&const.common $&gain"
destroy $curplot
setplot const
let common = vref
alter vcmin dc = $&common
ac lin 1 10k 10k
let gain = mag(v(outp) - v(outn))
echo "ac10k $&const.common $&gain"
destroy $curplot
setplot const
let common = supply - 0.3
alter vcmin dc = $&common
ac lin 1 10k 10k
let gain = mag(v(outp) - v(outn))
echo "ac10k $&const.common $&gain"
destroy $curplot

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
echo "fc_khz = $&fc_khz"
echo "passband_db = $&passband"
destroy $curplot
setplot const
ac lin 1 10k 10k
let gain = mag(v(outp) - v(outn))
echo "ac10kmid $&const.common $&gain"
.endc
.end
