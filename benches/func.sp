func: whole circuit with its controller out of reset in normal mode, 20 kHz and 1 MHz tones
.include $ROOT/spice/gm_r2r.sp
.include $ROOT/spice/diverserailfilter.sp
.include $ROOT/benches/fixture.sp

vdd vdd 0 {vdd}
xdut inp inn outp outn ib sclk sdi rst_n tstp tstn ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 vdd 0
+ diverserailfilter

* 100 mVpp differential at 20 kHz plus the same at 1 MHz, at mid-rail
vip ip_mid 0 dc {vdd/2} sin({vdd/2} 0.025 20k)
vip2 ip_src ip_mid dc 0 sin(0 0.025 1meg)
vin in_mid 0 dc {vdd/2} sin({vdd/2} -0.025 20k)
vin2 in_src in_mid dc 0 sin(0 -0.025 1meg)
vsclk sclk_src 0 0
vsdi sdi_src 0 0
vrst rst_src 0 pwl(0 0 2u 0 2.005u {vdd})

.control
set num_threads=1
save outp outn ip_src in_src rst_n
* steps of 50 ns at most, 20 a period of the 1 MHz tone
tran 10n 100u 0 50n
let out = v(outp) - v(outn)
let source = v(ip_src) - v(in_src)
wrdata func.txt out source
.endc
.end
