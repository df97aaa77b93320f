overload: inp held at each rail for 100 us, then released, with a 100 mVpp 20 kHz tone throughout
.include $ROOT/spice/gm_r2r.sp
.include $ROOT/spice/diverserailfilter.sp
.include $ROOT/benches/fixture.sp

vdd vdd 0 {vdd}
xdut inp inn outp outn ib sclk sdi rst_n tstp tstn ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 vdd 0
+ diverserailfilter

* inp at 0 V from 120 us to 220 us and at VDD from 360 us to 460 us, after 120 us at mid-rail
* that gives the gain before the overload
vip ip_base 0 pwl(0 {vdd/2} 120u {vdd/2} 121u 0 220u 0 221u {vdd/2} 360u {vdd/2} 361u {vdd} 460u {vdd} 461u {vdd/2})
vtp ip_src ip_base dc 0 sin(0 0.025 20k)
vin in_base 0 {vdd/2}
vtn in_src in_base dc 0 sin(0 -0.025 20k)
vsclk sclk_src 0 0
vsdi sdi_src 0 0
vrst rst_src 0 0

.control
set num_threads=1
save outp outn xdut.n1p xdut.n1n xdut.xcore.vcmo vdd#branch ip_src in_src
tran 50n 600u 0 50n
let cm1 = (v(xdut.n1p) + v(xdut.n1n)) / 2
let cm2 = (v(outp) + v(outn)) / 2
let out = v(outp) - v(outn)
let source = v(ip_src) - v(in_src)
let idd = -i(vdd)
let reference = v(xdut.xcore.vcmo)
wrdata overload.txt cm1 cm2 reference out source idd
.endc
.end
