cmfb: phase margin of both CMFB loops, broken at the sense gates with common-mode injection
.include $ROOT/spice/gm_r2r.sp
.include $ROOT/spice/diverserailfilter.sp
.include $ROOT/benches/fixture.sp

vdd vdd 0 {vdd}
xdut inp inn outp outn ib rst_n test_en tstp tstn ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5
+ n1p n1n cs1p cs1n cs2p cs2n vdd 0
+ diverserailfilter_core

* controller in reset: test_en low
vtest test_en 0 0

vip ip_src 0 {vdd/2}
vin in_src 0 {vdd/2}
vsclk sclk_src 0 0
vsdi sdi_src 0 0
vrst rst_src 0 0

* loop breaks: closed at DC, open at AC, with the test signal on both sense gates
lb1p n1p cs1p 1g
lb1n n1n cs1n 1g
cb1p cs1p inj1 1
cb1n cs1n inj1 1
vinj1 inj1 0 dc 0 ac 1
lb2p outp cs2p 1g
lb2n outn cs2n 1g
cb2p cs2p inj2 1
cb2n cs2n inj2 1
vinj2 inj2 0 dc 0 ac 0

.control
set num_threads=1
save n1p n1n outp outn

* node 1
ac dec 50 1k 1g
let loop = -(v(n1p) + v(n1n)) / 2
let loop_mag = mag(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac unity1 when loop_mag=1 fall=1
meas ac phase1 find loop_phase at=unity1
let pm1 = 180 + phase1
echo "pm1_deg = $&pm1"
let unity1_khz = unity1 / 1000
echo "unity1_khz = $&unity1_khz"
setplot const
destroy all

* node 2, with the 1 pF loads and without them
alter vinj1 ac = 0
alter vinj2 ac = 1
ac dec 50 1k 1g
let loop = -(v(outp) + v(outn)) / 2
let loop_mag = mag(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac unity2 when loop_mag=1 fall=1
meas ac phase2 find loop_phase at=unity2
let pm2_loaded = 180 + phase2
echo "pm2_loaded_deg = $&pm2_loaded"
setplot const
destroy all

alter clp = 1e-18
alter cln = 1e-18
ac dec 50 1k 1g
let loop = -(v(outp) + v(outn)) / 2
let loop_mag = mag(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac unity3 when loop_mag=1 fall=1
meas ac phase3 find loop_phase at=unity3
let pm2_unloaded = 180 + phase3
echo "pm2_unloaded_deg = $&pm2_unloaded"
.endc
.end
