trim: G_P of gm_in at every code of its P trim, and the untrimmed P/N ratio
.include $ROOT/benches/gm_fixture.sp

* gm_r2r opened at its P bias line, to read the P output current as well
vdd vdd 0 {vdd}
xn inp inn outp outn bias_n sn1 sn2 vdd 0 sqn
xp inp inn outp outn bias_p sp1 sp2 vdd 0 sqp
xbias vcm vref ib ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 bias_n bias_p_gen vdd 0 cmbias
vmeas_p bias_p_gen bias_p 0
vcm vcm 0 0.3
vip ip_src 0 dc 0.3 ac 0.5
vin in_src 0 dc 0.3 ac 0.5 180
btemp corner_temp 0 v = temper

.control
set num_threads=1
save vdd corner_temp vop#branch von#branch vmeas_p#branch
setplot const
let supply = 0
let temperature = 0
op
setplot const
let supply = op1.v(vdd)
let temperature = op1.v(corner_temp)
echo "trimcorner $&supply $&temperature"
destroy all

* the search conditions of production test: 27 C and 1.8 V
option temp=27
alter vdd dc=1.8
let code = 0
while code < 64
  setplot const
  let level0 = 1.8 * (code % 2)
  let level1 = 1.8 * (floor(code / 2) % 2)
  let level2 = 1.8 * (floor(code / 4) % 2)
  let level3 = 1.8 * (floor(code / 8) % 2)
  let level4 = 1.8 * (floor(code / 16) % 2)
  let level5 = 1.8 * (floor(code / 32) % 2)
  alter vptrim0 dc = $&level0
  alter vptrim1 dc = $&level1
  alter vptrim2 dc = $&level2
  alter vptrim3 dc = $&level3
  alter vptrim4 dc = $&level4
  alter vptrim5 dc = $&level5
  op
  let ip_ua = i(vmeas_p) * 1e6
  echo "trimcurrent $&const.code $&ip_ua"
  setplot const
  destroy all
  ac lin 1 1k 1k
  let gp_us = real(i(vop) - i(von)) / 2 * 1e6
  echo "trimpoint $&const.code $&gp_us"
  setplot const
  destroy all
  let code = code + 1
end

* untrimmed ratio at 27 C and 1.8 V: code 32, G_P at 0.3 V against G_N at VDD - 0.3 V
alter vptrim0 dc = 0
alter vptrim1 dc = 0
alter vptrim2 dc = 0
alter vptrim3 dc = 0
alter vptrim4 dc = 0
alter vptrim5 dc = 1.8
alter vcm dc = 0.3
alter vip dc = 0.3
alter vin dc = 0.3
ac lin 1 1k 1k
let gp_us = real(i(vop) - i(von)) / 2 * 1e6
echo "trimratio 27 p $&gp_us"
setplot const
destroy all
alter vcm dc = 1.5
alter vip dc = 1.5
alter vin dc = 1.5
ac lin 1 1k 1k
let gn_us = real(i(vop) - i(von)) / 2 * 1e6
echo "trimratio 27 n $&gn_us"
setplot const
destroy all

* the same at the corner's own temperature and supply
option temp=$&temperature
alter vdd dc=$&supply
alter vptrim5 dc=$&supply
alter vcm dc = 0.3
alter vip dc = 0.3
alter vin dc = 0.3
ac lin 1 1k 1k
let gp_us = real(i(vop) - i(von)) / 2 * 1e6
echo "trimratio corner p $&gp_us"
setplot const
destroy all
let high = supply - 0.3
alter vcm dc = $&high
alter vip dc = $&high
alter vin dc = $&high
ac lin 1 1k 1k
let gn_us = real(i(vop) - i(von)) / 2 * 1e6
echo "trimratio corner n $&gn_us"
setplot const
destroy all
.endc
.end
