idd: supply current from a transient at input common mode 0 V, VDD/2 and VDD
.include $ROOT/spice/gm_r2r.sp
.include $ROOT/spice/diverserailfilter.sp
.include $ROOT/benches/fixture.sp

vdd vdd 0 {vdd}
xdut inp inn outp outn ib sclk sdi rst_n tstp tstn ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 vdd 0
+ diverserailfilter

* one transient through the three common modes: the co-simulated controller can't be restarted
vip ip_src 0 pwl(0 0 40u 0 40.1u {vdd/2} 80u {vdd/2} 80.1u {vdd})
vin in_src 0 pwl(0 0 40u 0 40.1u {vdd/2} 80u {vdd/2} 80.1u {vdd})
vsclk sclk_src 0 0
vsdi sdi_src 0 0
vrst rst_src 0 0

.control
set num_threads=1
save vdd#branch
tran 100n 120u 0 100n
meas tran idd_low avg i(vdd) from=20u to=40u
meas tran idd_mid avg i(vdd) from=60u to=80u
meas tran idd_high avg i(vdd) from=100u to=120u
let low_ua = -idd_low * 1e6
let mid_ua = -idd_mid * 1e6
let high_ua = -idd_high * 1e6
echo "iddpoint 0 $&low_ua"
echo "iddpoint 0.5 $&mid_ua"
echo "iddpoint 1 $&high_ua"
.endc
.end
