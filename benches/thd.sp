thd: 400 mVpp differential at 20 kHz, input common mode at 0.3 V and VDD - 0.3 V
.include $ROOT/spice/gm_r2r.sp
.include $ROOT/spice/diverserailfilter.sp
.include $ROOT/benches/fixture.sp

vdd vdd 0 {vdd}
xdut inp inn outp outn ib sclk sdi rst_n tstp tstn vdd 0 diverserailfilter

vip ip_src 0 dc 0.3 sin(0.3 0.1 20k)
vin in_src 0 dc 0.3 sin(0.3 -0.1 20k)
vsclk sclk_src 0 0
vsdi sdi_src 0 0
vrst rst_src 0 0

.control
set num_threads=1
save outp outn
tran 20n 150u 0 20n
let out = v(outp) - v(outn)
wrdata thd_low.txt out
setplot const
destroy all

let high = {vdd} - 0.3
alter @vip[sin] = [ $&high 0.1 20k ]
alter @vin[sin] = [ $&high -0.1 20k ]
tran 20n 150u 0 20n
let out = v(outp) - v(outn)
wrdata thd_high.txt out
.endc
.end
