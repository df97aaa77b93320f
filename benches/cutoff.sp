cutoff: the -3 dB cutoff at mid-rail with the datasheet's 1 pF per output side and with no load
.include $ROOT/spice/gm_r2r.sp
.include $ROOT/spice/diverserailfilter.sp
.include $ROOT/benches/fixture.sp

vdd vdd 0 {vdd}
xdut inp inn outp outn ib rst_n test_en tstp tstn ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5
+ n1p n1n n1p n1n outp outn vdd 0
+ diverserailfilter_core

* Normal mode throughout. The poles are set by gm_fw, gm_fb, the damping pair and the node
* capacitances, so gm_in's P trim stays at the fixture's code 32: at mid-rail the N cell alone
* carries the input and the code moves only the low-common-mode gain.
vtest test_en 0 0

* differential drive about VDD/2, inn following vdiff inverted, 1 V differential in AC
vcmin cm_src 0 dc {vdd/2}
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
save outp outn
* the -3 dB point against the gain at 100 Hz, with the fixture's 1 pF per side
ac dec 50 100 3meg
let response = db(v(outp) - v(outn))
let relative = response - response[0]
meas ac fc_hz when relative=-3 fall=1
let fc_khz = fc_hz / 1000
echo "fc_khz = $&fc_khz"
destroy all

* the same with the outputs unloaded: 1 aF stands for no capacitor
alter clp = 1e-18
alter cln = 1e-18
ac dec 50 100 3meg
let response = db(v(outp) - v(outn))
let relative = response - response[0]
meas ac fc_hz when relative=-3 fall=1
let fc_khz = fc_hz / 1000
echo "fc_no_load_khz = $&fc_khz"
.endc
.end
