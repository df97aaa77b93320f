offset: input-referred offset of the whole filter at mid-rail input common mode, untrimmed
.include $ROOT/spice/gm_r2r.sp
.include $ROOT/spice/diverserailfilter.sp
.include $ROOT/benches/fixture.sp

vdd vdd 0 {vdd}
xdut inp inn outp outn ib rst_n test_en tstp tstn ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5
+ n1p n1n n1p n1n outp outn vdd 0
+ diverserailfilter_core

* normal mode, the controller held off as in the ac bench
vtest test_en 0 0

* both inputs at mid-rail, 1 V differential in the AC analysis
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

.control
set num_threads=1
save outp outn
setplot const
let output_offset = 0
let gain = 0

op
let output_offset = v(outp) - v(outn)
destroy $curplot
setplot const

* DC gain as the differential gain at 1 Hz, with its sign
ac lin 1 1 1
let gain = real(v(outp) - v(outn))
destroy $curplot
setplot const

let output_offset_mv = output_offset * 1000
let input_offset_mv = output_offset / gain * 1000
echo "output_offset_mv = $&output_offset_mv"
echo "dc_gain = $&gain"
echo "input_offset_mv = $&input_offset_mv"
.endc
.end
