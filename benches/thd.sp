thd: 400 mVpp differential at 20 kHz, input common mode at 0.3 V and VDD - 0.3 V
.include $ROOT/spice/gm_r2r.sp
.include $ROOT/spice/diverserailfilter.sp
.include $ROOT/benches/fixture.sp

vdd vdd 0 {vdd}
xdut inp inn outp outn ib sclk sdi rst_n tstp tstn ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 vdd 0
+ diverserailfilter

* 0.3 V for the first 150 us, then VDD - 0.3 V: one transient, because the co-simulated
* controller can't be restarted within a run
vcmp ip_cm 0 pwl(0 0.3 150u 0.3 150.1u {vdd-0.3})
vcmn in_cm 0 pwl(0 0.3 150u 0.3 150.1u {vdd-0.3})
vip ip_src ip_cm dc 0 sin(0 0.1 20k)
vin in_src in_cm dc 0 sin(0 -0.1 20k)
vsclk sclk_src 0 0
vsdi sdi_src 0 0
vrst rst_src 0 0

.control
set num_threads=1
save outp outn
tran 20n 300u 0 20n
let out = v(outp) - v(outn)
wrdata thd.txt out
.endc
.end
