startup: supply ramped from 0 V in 10 us, bias present, controller in reset
.include $ROOT/spice/gm_r2r.sp
.include $ROOT/spice/diverserailfilter.sp
.include $ROOT/benches/fixture.sp

vdd vdd 0 pwl(0 0 10u {vdd})
xdut inp inn outp outn ib sclk sdi rst_n tstp tstn ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 vdd 0
+ diverserailfilter

* the inputs follow the supply to mid-rail; a 100 mVpp, 20 kHz tone checks the gain afterwards
vip ip_base 0 pwl(0 0 10u {vdd/2})
vtp ip_src ip_base dc 0 sin(0 0.025 20k)
vin in_base 0 pwl(0 0 10u {vdd/2})
vtn in_src in_base dc 0 sin(0 -0.025 20k)
vsclk sclk_src 0 0
vsdi sdi_src 0 0
vrst rst_src 0 0

.control
set num_threads=1
save xdut.n1p xdut.n1n outp outn xdut.xcore.vcmo ip_src in_src
tran 50n 250u 0 200n uic
let cm1 = (v(xdut.n1p) + v(xdut.n1n)) / 2
let cm2 = (v(outp) + v(outn)) / 2
let out = v(outp) - v(outn)
let source = v(ip_src) - v(in_src)
let reference = v(xdut.xcore.vcmo)
wrdata startup.txt cm1 cm2 reference out source
.endc
.end
