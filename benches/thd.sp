thd: 400 mVpp differential at 20 kHz after the P trim search, common mode 0.3 V and VDD - 0.3 V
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

* 0.3 V for the first 100 us, then VDD - 0.3 V, in one transient; vcmstep is zero for the search
vcmin cm_dc 0 0.3
vcmstep cm_src cm_dc pwl(0 0 100u 0 100.1u {vdd-0.6})
vdiff ip_src cm_src dc 0 ac 0.5 sin(0 0.1 20k)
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
save outp outn
alter vcmin dc = 0.3
tran 50n 200u 0 200n
let out = v(outp) - v(outn)
wrdata thd.txt out
.endc
.end
