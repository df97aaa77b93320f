noise: input-referred noise from 100 Hz to 1 MHz at mid-rail, one floating differential source
.include $ROOT/spice/gm_r2r.sp
.include $ROOT/spice/diverserailfilter.sp
.include $ROOT/benches/fixture.sp

vdd vdd 0 {vdd}
xdut inp inn outp outn ib sclk sdi rst_n tstp tstn ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 vdd 0
+ diverserailfilter

vcm in_src 0 {vdd/2}
vsig ip_src in_src dc 0 ac 1
vsclk sclk_src 0 0
vsdi sdi_src 0 0
vrst rst_src 0 0

.control
set num_threads=1
* The configuration selects KLU, which stops .noise, so this run goes back to Sparse.
option sparse
noise v(outp,outn) vsig dec 20 100 1meg
setplot noise2
let in_uvrms = inoise_total * 1e6
let out_uvrms = onoise_total * 1e6
echo "in_noise_uvrms = $&in_uvrms"
echo "out_noise_uvrms = $&out_uvrms"
.endc
.end
