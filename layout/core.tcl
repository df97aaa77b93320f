# Drawn core of gm_r2r: sqn, sqp and cmbias from the kit's device generators, in rows

# Device table
#   cell name model W L parts drain gate source body
# A device of several parts is drawn as that many parallel devices of W/parts, which the
# floorplan names NAME.1, NAME.2 and so on.
set devices {
    sqn XM1    nfet_lvt 1.08  8   2  d1 inp s1 s1
    sqn XM2    nfet_lvt 1.08  8   2  d2 inn s2 s2
    sqn XM3    nfet_lvt 1.08  8   2  d3 inn s1 s1
    sqn XM4    nfet_lvt 1.08  8   2  d4 inp s2 s2
    sqn XM5    pfet_lvt 4.73  8   1  d3 bias_n vdd vdd
    sqn XM6    pfet_lvt 4.73  8   1  d4 bias_n vdd vdd
    sqn XM7    pfet_lvt 0.55  1   1  g9 vcl d3 d3
    sqn XM8    pfet_lvt 0.55  1   1  g10 vcl d4 d4
    sqn XM9    nfet_lvt 4     2   1  s1 g9 vss vss
    sqn XM10   nfet_lvt 4     2   1  s2 g10 vss vss
    sqn XM11   nfet     1     16  1  g9 nb vss vss
    sqn XM12   nfet     1     16  1  g10 nb vss vss
    sqn XMK1   pfet_lvt 4     4   1  vdd g9 vdd vdd
    sqn XMK2   pfet_lvt 4     4   1  vdd g10 vdd vdd
    sqn XMB    pfet_lvt 4     8   1  bias_n bias_n vdd vdd
    sqn XMBN   pfet_lvt 0.5   8   1  nb bias_n vdd vdd
    sqn XMNB   nfet     3     16  1  nb nb vss vss
    sqn XMNC   nfet     4.17  16  1  vcp nb vss vss
    sqn XMC    pfet_lvt 0.85  10  1  vcp vcp vdd vdd
    sqn XMK3   pfet_lvt 4     4   1  vdd vcp vdd vdd
    sqn XMBC   pfet_lvt 1     8   1  vcn bias_n vdd vdd
    sqn XMCN   nfet     0.42  10  1  vcn vcn mcn_mid vss
    sqn XMCN2  nfet     0.42  10  1  mcn_mid vcn vss vss
    sqn XMS1   pfet_lvt 6     1   1  d1 sn1 es1 vdd
    sqn XMS2   pfet_lvt 6     1   1  d2 sn2 es2 vdd
    sqn XMF1   pfet_lvt 0.7   1   1  sn1 vcp d1 d1
    sqn XMF2   pfet_lvt 0.7   1   1  sn2 vcp d2 d2
    sqn XM13   nfet     2     16  2  sn1 nb vss vss
    sqn XM14   nfet     2     16  2  sn2 nb vss vss
    sqn XMP1   pfet_lvt 6     1   1  cp1 sn1 ep1 vdd
    sqn XMPC1  pfet_lvt 24    1   1  outp vcp cp1 cp1
    sqn XMQ1   pfet_lvt 6     1   1  cq1 sn1 eq1 vdd
    sqn XMQC1  pfet_lvt 24    1   1  nm1 vcp cq1 cq1
    sqn XMDC1  nfet_lvt 2     1   1  nm1 vcn x1 vss
    sqn XMD1   nfet     1     8   1  x1 nm1 vss vss
    sqn XMN1   nfet     1     8   1  y1 nm1 vss vss
    sqn XMNC1  nfet_lvt 2     1   1  outn vcn y1 vss
    sqn XMP2   pfet_lvt 6     1   1  cp2 sn2 ep2 vdd
    sqn XMPC2  pfet_lvt 24    1   1  outn vcp cp2 cp2
    sqn XMQ2   pfet_lvt 6     1   1  cq2 sn2 eq2 vdd
    sqn XMQC2  pfet_lvt 24    1   1  nm2 vcp cq2 cq2
    sqn XMDC2  nfet_lvt 2     1   1  nm2 vcn x2 vss
    sqn XMD2   nfet     1     8   1  x2 nm2 vss vss
    sqn XMN2   nfet     1     8   1  y2 nm2 vss vss
    sqn XMNC2  nfet_lvt 2     1   1  outp vcn y2 vss
    sqn XMSD   pfet     0.42  10  1  kmid nb vcp vdd
    sqn XMSD2  pfet     0.42  10  1  k nb kmid vdd
    sqn XMSW   nfet     16    0.5 4  k nk vss vss
    sqn XMBK   pfet_lvt 1     8   1  nk bias_n vdd vdd
    sqn XMNK   nfet     0.42  1   1  nk nk vss vss
    sqn XMKL1  nfet     0.42  0.5 1  g9 k vss vss
    sqn XMKL2  nfet     0.42  0.5 1  g10 k vss vss
    sqn XMCL   pfet_lvt 2.5   10  1  vcl vcl vdd vdd
    sqn XMNCL  nfet     4.17  16  1  vcl nb vss vss
    sqn XMK4   pfet_lvt 4     4   1  vdd vcl vdd vdd
    sqn XMRS1  pfet     1     1.2 1  es1 vss vdd vdd
    sqn XMRS2  pfet     1     1.2 1  es2 vss vdd vdd
    sqn XMRP1  pfet     1     1.2 1  ep1 vss vdd vdd
    sqn XMRP2  pfet     1     1.2 1  ep2 vss vdd vdd
    sqn XMRQ1  pfet     1     1.2 1  eq1 vss vdd vdd
    sqn XMRQ2  pfet     1     1.2 1  eq2 vss vdd vdd

    sqp XM1    pfet_lvt 1.05  4.5 2  d1 inp s1 s1
    sqp XM2    pfet_lvt 1.05  4.5 2  d2 inn s2 s2
    sqp XM3    pfet_lvt 1.05  4.5 2  d3 inn s1 s1
    sqp XM4    pfet_lvt 1.05  4.5 2  d4 inp s2 s2
    sqp XM5    nfet     5.3   8   1  d3 bias_p vss vss
    sqp XM6    nfet     5.3   8   1  d4 bias_p vss vss
    sqp XM7    nfet_lvt 2     1   1  g9 vcl d3 vss
    sqp XM8    nfet_lvt 2     1   1  g10 vcl d4 vss
    sqp XM9    pfet_lvt 8     2   1  s1 g9 vdd vdd
    sqp XM10   pfet_lvt 8     2   1  s2 g10 vdd vdd
    sqp XM11   pfet_lvt 4     4   1  g9 pb vdd vdd
    sqp XM12   pfet_lvt 4     4   1  g10 pb vdd vdd
    sqp XMK1   nfet_lvt 4     4   1  vss g9 vss vss
    sqp XMK2   nfet_lvt 4     4   1  vss g10 vss vss
    sqp XMB    nfet     4     8   1  bias_p bias_p vss vss
    sqp XMBP   nfet     1     8   1  pb bias_p vss vss
    sqp XMPB   pfet_lvt 4     4   1  pb pb vdd vdd
    sqp XMPC   pfet_lvt 2     4   1  vcn pb vdd vdd
    sqp XMC    nfet     2.5   16  1  vcn vcn vss vss
    sqp XMK3   nfet_lvt 4     4   1  vss vcn vss vss
    sqp XMBC   nfet     0.5   8   1  vcp bias_p vss vss
    sqp XMCP   pfet_lvt 0.42  12  1  vcp vcp vdd vdd
    sqp XMS1   nfet     8     2   1  d1 sp1 vss vss
    sqp XMS2   nfet     8     2   1  d2 sp2 vss vss
    sqp XMF1   nfet_lvt 2     1   1  sp1 vcn d1 vss
    sqp XMF2   nfet_lvt 2     1   1  sp2 vcn d2 vss
    sqp XM13   pfet_lvt 4     4   1  sp1 pb vdd vdd
    sqp XM14   pfet_lvt 4     4   1  sp2 pb vdd vdd
    sqp XMP1   nfet     8     2   1  cp1 sp1 vss vss
    sqp XMPC1  nfet_lvt 16    1   1  outp vcn cp1 vss
    sqp XMQ1   nfet     8     2   1  cq1 sp1 vss vss
    sqp XMQC1  nfet_lvt 16    1   1  pm1 vcn cq1 vss
    sqp XMDC1  pfet_lvt 4     1   1  pm1 vcp x1 vdd
    sqp XMD1   pfet_lvt 4     2   1  x1 pm1 vdd vdd
    sqp XMN1   pfet_lvt 4     2   1  y1 pm1 vdd vdd
    sqp XMNC1  pfet_lvt 4     1   1  outn vcp y1 vdd
    sqp XMP2   nfet     8     2   1  cp2 sp2 vss vss
    sqp XMPC2  nfet_lvt 16    1   1  outn vcn cp2 vss
    sqp XMQ2   nfet     8     2   1  cq2 sp2 vss vss
    sqp XMQC2  nfet_lvt 16    1   1  pm2 vcn cq2 vss
    sqp XMDC2  pfet_lvt 4     1   1  pm2 vcp x2 vdd
    sqp XMD2   pfet_lvt 4     2   1  x2 pm2 vdd vdd
    sqp XMN2   pfet_lvt 4     2   1  y2 pm2 vdd vdd
    sqp XMNC2  pfet_lvt 4     1   1  outp vcp y2 vdd
    sqp XMSD1  nfet     0.42  1   1  k1 d3 vss vss
    sqp XMSD2  nfet     0.42  1   1  k2 d4 vss vss
    sqp XMSU1  pfet_lvt 2     1   1  k1 pb vdd vdd
    sqp XMSU2  pfet_lvt 2     1   1  k2 pb vdd vdd
    sqp XMKL1  pfet     0.42  0.5 1  g9 k1 vdd vdd
    sqp XMKL2  pfet     0.42  0.5 1  g10 k2 vdd vdd
    sqp XMCL   nfet     2     16  1  vcl vcl vss vss
    sqp XMPCL  pfet_lvt 2     4   1  vcl pb vdd vdd
    sqp XMK4   nfet_lvt 4     4   1  vss vcl vss vss
    sqp XMSD3  nfet     0.42  16  1  k1 vcp kx vss
    sqp XMSD4  nfet     0.42  16  1  k2 vcp kx vss
    sqp XMSD5  nfet     0.42  4   1  kx kx vcn vss

    cmbias XMIB    nfet_lvt 20     16    10  ib ib vss vss
    cmbias XMNB_1  nfet_lvt 2      16    1   pbias ib mnb_1_1_1 vss
    cmbias XMNB_2  nfet_lvt 2      16    1   mnb_1_1_1 ib mnb_1_1_2 vss
    cmbias XMNB_3  nfet_lvt 2      16    1   mnb_1_1_2 ib vss vss
    cmbias XMNB_4  nfet_lvt 2      16    1   pbias ib mnb_1_2_1 vss
    cmbias XMNB_5  nfet_lvt 2      16    1   mnb_1_2_1 ib mnb_1_2_2 vss
    cmbias XMNB_6  nfet_lvt 2      16    1   mnb_1_2_2 ib vss vss
    cmbias XMNB_7  nfet_lvt 2      16    1   pbias ib mnb_1_3_1 vss
    cmbias XMNB_8  nfet_lvt 2      16    1   mnb_1_3_1 ib mnb_1_3_2 vss
    cmbias XMNB_9  nfet_lvt 2      16    1   mnb_1_3_2 ib vss vss
    cmbias XMPB_1  pfet_lvt 1.78   16    1   pbias pbias mpb_1_1_1 vdd
    cmbias XMPB_2  pfet_lvt 1.78   16    1   mpb_1_1_1 pbias mpb_1_1_2 vdd
    cmbias XMPB_3  pfet_lvt 1.78   16    1   mpb_1_1_2 pbias vdd vdd
    cmbias XMPB_4  pfet_lvt 1.78   16    1   pbias pbias mpb_1_2_1 vdd
    cmbias XMPB_5  pfet_lvt 1.78   16    1   mpb_1_2_1 pbias mpb_1_2_2 vdd
    cmbias XMPB_6  pfet_lvt 1.78   16    1   mpb_1_2_2 pbias vdd vdd
    cmbias XMPB_7  pfet_lvt 1.78   16    1   pbias pbias mpb_1_3_1 vdd
    cmbias XMPB_8  pfet_lvt 1.78   16    1   mpb_1_3_1 pbias mpb_1_3_2 vdd
    cmbias XMPB_9  pfet_lvt 1.78   16    1   mpb_1_3_2 pbias vdd vdd
    cmbias XM3N    nfet_lvt 5      8     1   d3n vref sn vss
    cmbias XM1N    nfet_lvt 5      8     1   xn vcm sn vss
    cmbias XM9N    nfet     0.5    2     1   sn d3n vss vss
    cmbias XMCN    pfet_lvt 10     10    1   vdd d3n vdd vdd
    cmbias XM13N   pfet_lvt 4      16    2   xn xn yn vdd
    cmbias XM14N   pfet_lvt 16.12  16    8   yn pbias vdd vdd
    cmbias XM15N   pfet_lvt 4      16    2   zn xn yn vdd
    cmbias XM16N   pfet_lvt 2      16    1   m xn yn vdd
    cmbias XM3P    pfet_lvt 6      4     2   d3p vref sp sp
    cmbias XM1P    pfet_lvt 6      4     2   xp vcm sp sp
    cmbias XM7P    nfet_lvt 0.5    2     1   g9p vref d3p vss
    cmbias XM9P    pfet     1      2     1   sp g9p vdd vdd
    cmbias XMCP    nfet_lvt 12     12    1   vss g9p vss vss
    cmbias XM13P   nfet_lvt 4      16    2   xp xp yp vss
    cmbias XM17    nfet     1      4     1   m m m2 vss
    cmbias XM19    nfet     0.53   5.08  1   lp m m2 vss
    cmbias XMLP    pfet_lvt 1      4     1   lp lp vdd vdd
    cmbias XMLN    pfet_lvt 1      4     1   zn lp vdd vdd
    cmbias XMDZN   nfet_lvt 0.95   20    1   zn ib vss vss
    cmbias XMDN    nfet_lvt 8      20    8   zn zn vss vss
    cmbias XMON    nfet_lvt 14     20    14  bias_n zn vss vss
    cmbias XM14P   nfet_lvt 44.44  16    22  yp ib vss vss
    cmbias XM15P   nfet_lvt 20     16    10  zp xp yp vss
    cmbias XM16P   nfet_lvt 4      16    2   m2 xp yp vss
    cmbias XM18    nfet     3.75   4     5   zp m m2 vss
    cmbias XMDZP   pfet_lvt 5      18.7  5   zp pbias vdd vdd
    cmbias XMDP    pfet_lvt 35.7   20    85  zp zp vdd vdd
    cmbias XMDPH_1 pfet_lvt 0.42   20    1   mdph zp vdd vdd
    cmbias XMDPH_2 pfet_lvt 0.42   20    1   zp zp mdph vdd
    cmbias XMOP    pfet_lvt 35.28  20    84  bias_p zp vdd vdd
    cmbias XMOPH_1 pfet_lvt 0.42   20    1   moph zp vdd vdd
    cmbias XMOPH_2 pfet_lvt 0.42   20    1   bias_p zp moph vdd
    cmbias XMT0_1  pfet_lvt 0.42   20    1   t0m zp vdd vdd
    cmbias XMT0_2  pfet_lvt 0.42   20    1   t0 zp t0m vdd
    cmbias XMT1    pfet_lvt 0.42   20    1   t1 zp vdd vdd
    cmbias XMT2    pfet_lvt 0.84   20    2   t2 zp vdd vdd
    cmbias XMT3    pfet_lvt 1.68   20    4   t3 zp vdd vdd
    cmbias XMT4    pfet_lvt 3.36   20    8   t4 zp vdd vdd
    cmbias XMT5    pfet_lvt 6.72   20    16  t5 zp vdd vdd
    cmbias XMSO0   pfet     1      0.5   1   bias_p tn0 t0 vdd
    cmbias XMSD0   pfet     1      0.5   1   zp ptrim0 t0 vdd
    cmbias XMIP0   pfet     0.42   0.15  1   tn0 ptrim0 vdd vdd
    cmbias XMIN0   nfet     0.42   0.15  1   tn0 ptrim0 vss vss
    cmbias XMSO1   pfet     1      0.5   1   bias_p tn1 t1 vdd
    cmbias XMSD1   pfet     1      0.5   1   zp ptrim1 t1 vdd
    cmbias XMIP1   pfet     0.42   0.15  1   tn1 ptrim1 vdd vdd
    cmbias XMIN1   nfet     0.42   0.15  1   tn1 ptrim1 vss vss
    cmbias XMSO2   pfet     1      0.5   1   bias_p tn2 t2 vdd
    cmbias XMSD2   pfet     1      0.5   1   zp ptrim2 t2 vdd
    cmbias XMIP2   pfet     0.42   0.15  1   tn2 ptrim2 vdd vdd
    cmbias XMIN2   nfet     0.42   0.15  1   tn2 ptrim2 vss vss
    cmbias XMSO3   pfet     1      0.5   1   bias_p tn3 t3 vdd
    cmbias XMSD3   pfet     1      0.5   1   zp ptrim3 t3 vdd
    cmbias XMIP3   pfet     0.42   0.15  1   tn3 ptrim3 vdd vdd
    cmbias XMIN3   nfet     0.42   0.15  1   tn3 ptrim3 vss vss
    cmbias XMSO4   pfet     1      0.5   1   bias_p tn4 t4 vdd
    cmbias XMSD4   pfet     1      0.5   1   zp ptrim4 t4 vdd
    cmbias XMIP4   pfet     0.42   0.15  1   tn4 ptrim4 vdd vdd
    cmbias XMIN4   nfet     0.42   0.15  1   tn4 ptrim4 vss vss
    cmbias XMSO5   pfet     1      0.5   1   bias_p tn5 t5 vdd
    cmbias XMSD5   pfet     1      0.5   1   zp ptrim5 t5 vdd
    cmbias XMIP5   pfet     0.42   0.15  1   tn5 ptrim5 vdd vdd
    cmbias XMIN5   nfet     0.42   0.15  1   tn5 ptrim5 vss vss
    cmbias XMBLP   nfet_lvt 0.42   20    1   bias_p ib vss vss
    cmbias XMCSP_1 nfet_lvt 2      16    1   d3p ib csp0 vss
    cmbias XMCSP_2 nfet_lvt 2      16    1   csp0 ib vss vss
    cmbias XMCSP_3 nfet_lvt 2      16    1   d3p ib csp1 vss
    cmbias XMCSP_4 nfet_lvt 2      16    1   csp1 ib vss vss
    cmbias XMCSP_5 nfet_lvt 2      16    1   d3p ib csp2 vss
    cmbias XMCSP_6 nfet_lvt 2      16    1   csp2 ib vss vss
    cmbias XMCSP_7 nfet_lvt 2      16    1   d3p ib csp3 vss
    cmbias XMCSP_8 nfet_lvt 2      16    1   csp3 ib vss vss
    cmbias XM8P_1  pfet_lvt 2.71   16    1   m8p pbias vdd vdd
    cmbias XM8P_2  pfet_lvt 2.71   16    1   g9p pbias m8p vdd
    cmbias XM5N_1  pfet_lvt 5.38   16    1   m5n pbias vdd vdd
    cmbias XM5N_2  pfet_lvt 5.38   16    1   d3n pbias m5n vdd
}

# Ports, in the schematic's order
set ports {
    sqn {inp inn outp outn bias_n sn1 sn2 vdd vss}
    sqp {inp inn outp outn bias_p sp1 sp2 vdd vss}
    cmbias {vcm vref ib ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 bias_n bias_p vdd vss}
}

# Floorplan: rows from top to bottom, each a list of wells, each well a list of devices
# from left to right. Devices in one well share their guard rings and their well. An nfet
# whose body is not vss puts its row in a deep n-well, one isolated p-well for each well of
# the row. A dummy takes the size of the nearest device to its right (or left) and ties every
# terminal to its well's body, or to vss or vdd in a well of its own.
set floorplan {
    sqn {
        {{XMRQ1 XMRP1 XMRS1} {XMRS2 XMRP2 XMRQ2}}
        {{XMPC1} {XMQC1} {XMK1 XMK3} {XMSD} {XMK4 XMK2} {XMQC2} {XMPC2}}
        {{XM11 XM13.1 XM13.2 XMNC XMNB XMNCL XM14.1 XM14.2 XM12}}
        {{XMQ1 XMP1 XMS1} {XMF1} {XM7} {XM5 XMC XMB XMBN XMBC XMCL XM6} {XM8} {XMF2} {XMS2 XMP2 XMQ2}}
        {{dummy} {XM1.1 XM3.1} {XM4.1 XM2.1} {XM2.2 XM4.2} {XM3.2 XM1.2} {dummy}}
        {{XMKL1 XMDC1 XMD1 XMN1 XMNC1 XM9 XM10 XMNC2 XMN2 XMD2 XMDC2 XMKL2}}
        {{XMCN XMCN2 XMNK XMSW.1 XMSW.2 XMSW.3 XMSW.4}}
        {{XMSD2 XMBK}}
    }
    sqp {
        {{XMKL1} {XMSU1 XMDC1 XMD1 XMN1 XMNC1 XM9 XMCP XM10 XMNC2 XMN2 XMD2 XMDC2 XMSU2} {XMKL2}}
        {{dummy} {XM1.1 XM3.1} {XM4.1 XM2.1} {XM2.2 XM4.2} {XM3.2 XM1.2} {dummy}}
        {{XMQ1 XMP1 XMS1 XMF1 XMSD1 XM7 XM5 XMBP XMB XMBC XM6 XM8 XMSD2 XMF2 XMS2 XMP2 XMQ2}}
        {{XM11 XM13 XMPC XMPB XMPCL XM14 XM12}}
        {{XMPC1 XMQC1 XMK1 XMSD3 XMC XMK3 XMSD5 XMK4 XMCL XMSD4 XMK2 XMQC2 XMPC2}}
    }
    cmbias {
        {{[slice 1 12 [p_mirror]]}}
        {{[slice 2 12 [p_mirror]]}}
        {{[slice 3 12 [p_mirror]]}}
        {{[slice 4 12 [p_mirror]]}}
        {{[slice 5 12 [p_mirror]]}}
        {{[slice 6 12 [p_mirror]]}}
        {{[slice 7 12 [p_mirror]]}}
        {{[slice 8 12 [p_mirror]]}}
        {{[slice 9 12 [p_mirror]]}}
        {{[slice 10 12 [p_mirror]]}}
        {{[slice 11 12 [p_mirror]]}}
        {{[slice 12 12 [p_mirror]]}}
        {{[spread XMDZP 5]} {XMSO0 XMSD0 XMSO1 XMSD1 XMSO2 XMSD2 XMSO3 XMSD3 XMSO4 XMSD4 XMSO5 XMSD5} {XMIP0 XMIP1 XMIP2 XMIP3 XMIP4 XMIP5}}
        {{XM5N_1 XM5N_2 XMPB_1 XMPB_2 XMPB_3 XMPB_4 XMPB_5 XMPB_6 XMPB_7 XMPB_8 XMPB_9 XM8P_1 XM8P_2}}
        {{[spread XM14N 8] XMCN XMLP XMLN [spread XM13N 2 XM15N 2 XM16N 1]} {XM3P.1 XM1P.1 XM1P.2 XM3P.2} {XM9P}}
        {{[slice 1 2 [spread XM14P 22 XMIB 10]]}}
        {{[slice 2 2 [spread XM14P 22 XMIB 10]]}}
        {{XMDZN XMNB_1 XMNB_2 XMNB_3 XMNB_4 XMNB_5 XMNB_6 XMNB_7 XMNB_8 XMNB_9 XMCSP_1 XMCSP_2 XMCSP_3 XMCSP_4 XMCSP_5 XMCSP_6 XMCSP_7 XMCSP_8}}
        {{[spread XM15P 10 XM13P 2 XM16P 2]} {XM3N XM1N XM9N XM7P XMCP XM17 [spread XM18 5] XM19} {XMIN0 XMIN1 XMIN2 XMIN3 XMIN4 XMIN5}}
        {{[spread XMON 14 XMDN 8] XMBLP}}
    }
}

# Terminals strapped to the other channel than usual (gates north, the rest south), so
# that a loop node reaches the row it loops to across one channel only. A body that is
# its device's source follows the source.
set flipped {
    sqn {
        XM1 drain XM2 drain XM3 drain XM4 drain XM9 drain XM10 drain
        XMF1 drain XMF2 drain XMP1 drain XMP2 drain XMQ1 drain XMQ2 drain
    }
    sqp {
        XM1 source XM2 source XM3 source XM4 source
        XMS1 {gate drain} XMS2 {gate drain} XMP1 gate XMP2 gate XMQ1 gate XMQ2 gate
        XMF1 source XMF2 source XM5 drain XM6 drain XM7 source XM8 source
        XMSD1 gate XMSD2 gate XM11 drain XM12 drain XM13 drain XM14 drain
        XMPC1 source XMPC2 source XMQC1 source XMQC2 source
    }
    cmbias {}
}

# Matched nets, in pairs, loop nodes first. In every channel that holds both, the two tracks
# are drawn over one span mirrored about the cell's centre line, on either side of the
# channel's middle, and the second trunk takes the mirror of the first one's slot.
set matched {
    sqn {d1 d2 d3 d4 s1 s2 sn1 sn2 g9 g10 cp1 cp2 cq1 cq2 outp outn nm1 nm2 x1 x2 y1 y2 inp inn es1 es2 ep1 ep2 eq1 eq2}
    sqp {d1 d2 d3 d4 s1 s2 sp1 sp2 g9 g10 cp1 cp2 cq1 cq2 outp outn pm1 pm2 x1 x2 y1 y2 k1 k2 inp inn}
    cmbias {}
}

# Units of several devices interdigitated by ratio: each group after the first is spread
# evenly over the units placed before it
proc spread {args} {
    set order {}
    foreach {name count} $args {
        set units {}
        for {set i 1} {$i <= $count} {incr i} {
            lappend units [expr {$count == 1 ? $name : "$name.$i"}]
        }
        if {$order eq ""} {
            set order $units
            continue
        }
        set total [expr {[llength $order] + $count}]
        set merged {}
        set k 0
        for {set slot 0} {$slot < $total} {incr slot} {
            if {$k < $count && $slot == int(($k + 0.5) * $total / $count)} {
                lappend merged [lindex $units $k]
                incr k
            } else {
                lappend merged [lindex $order [expr {$slot - $k}]]
            }
        }
        set order $merged
    }
    return $order
}

# One of count slices of about equal length of a list of units, for an array drawn in
# several rows
proc slice {which count units} {
    set first [expr {(($which - 1) * [llength $units] + $count / 2) / $count}]
    set next [expr {($which * [llength $units] + $count / 2) / $count}]
    return [lrange $units $first [expr {$next - 1}]]
}

# cmbias's P output mirror with its trim legs, all units of one size on zp
proc p_mirror {} {
    return [spread XMDP 85 XMOP 84 XMT5 16 XMT4 8 XMT3 4 XMT2 2 XMT1 1 XMT0_1 1 XMT0_2 1 \
        XMDPH_1 1 XMDPH_2 1 XMOPH_1 1 XMOPH_2 1]
}

# Drawing rules of the scheme, in um
set grid 0.005
set well_gap 2.0
set iso_gap 2.6
set strap 0.17
set via1 0.26
set via2 0.40
set track 0.26
set track_pitch 0.60
set trunk 0.40
set trunk_pitch 1.0
set channel_margin 0.6
set sd_offset 0.145    ;# gate edge to the generator's source and drain contact centres
set frame 2.0          ;# extra room above and below a deep n-well row

proc u {value} {
    global grid
    return [expr {int(round($value / $grid))}]
}

proc rect {layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc model_name {model} {
    regsub {^([np])fet} $model {sky130_fd_pr__\1fet_01v8} name
    return $name
}

# Generated size of one device: half width and half height of its guard ring centre line.
# Every size is measured in a scratch cell before the real cell is loaded.
proc ring_size {model w l} {
    global ring_cache
    set key "$model $w $l"
    return $ring_cache($key)
}

proc measure {parts} {
    global ring_cache grid
    load core_scratch
    foreach {name part} $parts {
        lassign $part model w l
        set key "$model $w $l"
        if {[info exists ring_cache($key)]} continue
        box 0 0 0 0
        set instance scratch[array size ring_cache]
        generate $model $w $l $instance [expr {$l < 0.5 ? {1 0} : {1 1}}]
        set child [instance list celldef $instance]
        lassign [cellname list property $child FIXED_BBOX] x1 y1 x2 y2
        set ring_cache($key) [list [expr {($x2 - $x1) * $grid / 2}] [expr {($y2 - $y1) * $grid / 2}]]
    }
}

proc generate {model w l name {contacts {1 1}}} {
    lassign $contacts top bottom
    magic::gencell sky130::[model_name $model] $name w $w l $l nf 1 m 1 guard 1 \
        topc $top botc $bottom viagate 1 viasrc 100 viadrn 100 viagl 100 full_metal 1
}

proc place {model w l name x y mirrored contacts} {
    lassign [ring_size $model $w $l] hw hh
    box [u [expr {$x - $hw}]] [u [expr {$y - $hh}]] [u [expr {$x - $hw}]] [u [expr {$y - $hh}]]
    generate $model $w $l $name $contacts
    if {$mirrored} {
        select cell $name
        sideways
        select clear
    }
}

# Device parts of one cell, by name: model W L drain gate source body
proc cell_parts {cell} {
    global devices
    set parts [dict create]
    foreach {owner name model w l count drain gate source body} $devices {
        if {$owner ne $cell} continue
        set width [expr {$w / double($count)}]
        if {$count == 1} {
            dict set parts $name [list $model $width $l $drain $gate $source $body]
        } else {
            for {set i 1} {$i <= $count} {incr i} {
                dict set parts $name.$i [list $model $width $l $drain $gate $source $body]
            }
        }
    }
    return $parts
}

# Track order in one channel: the two nets of each matched pair on either side of the
# channel's middle, nested, with the pair listed first innermost, so that both nets of a pair
# have the same neighbours and nearly the same strap lengths. An odd net out sits in the
# middle, and the other unpaired nets go outside, shortest outermost.
proc arrange {nets pairs lengths} {
    set inner {}
    set middle {}
    foreach net $nets {
        set index [lsearch -exact $pairs $net]
        set partner [lindex $pairs [expr {$index ^ 1}]]
        if {$index < 0 || $partner ni $nets} {
            lappend middle [list $net [dict get $lengths $net]]
        } elseif {$index % 2 == 0} {
            lappend inner [list $net $partner $index]
        } elseif {$partner ni $nets} {
            lappend middle [list $net [dict get $lengths $net]]
        }
    }
    set upper {}
    set lower {}
    foreach pair [lsort -integer -index 2 $inner] {
        set upper [linsert $upper 0 [lindex $pair 0]]
        lappend lower [lindex $pair 1]
    }
    set middle [lsort -real -index 1 $middle]
    set centre {}
    if {[llength $middle] % 2} {
        set centre [lindex $middle end 0]
        set middle [lrange $middle 0 end-1]
    }
    set left {}
    set right {}
    foreach item $middle index [lsearch -all $middle *] {
        if {$index % 2} {
            set right [linsert $right end [lindex $item 0]]
        } else {
            set left [linsert $left 0 [lindex $item 0]]
        }
    }
    return [concat $left $upper $centre $lower $right]
}

proc draw_cell {cell} {
    global floorplan flipped matched ports well_gap iso_gap strap via1 via2 track track_pitch
    global trunk trunk_pitch channel_margin sd_offset frame
    set parts [cell_parts $cell]
    set rows [dict get $floorplan $cell]
    set used {}

    # Row contents, with dummies resolved
    set layout {}
    foreach row $rows {
        set row [lmap well $row {subst -nobackslashes -novariables $well}]
        set names [concat {*}$row]
        set wells {}
        foreach well $row {
            set body ""
            foreach name $well {
                if {$name ne "dummy"} {
                    set body [lindex [dict get $parts $name] 6]
                }
            }
            set members {}
            foreach name $well {
                if {$name eq "dummy"} {
                    set position [lsearch -exact $names dummy]
                    set names [lreplace $names $position $position DUMMY]
                    set neighbour [lsearch -inline -not -regexp [lrange $names $position end] {^(dummy|DUMMY)$}]
                    if {$neighbour eq ""} {
                        set neighbour [lsearch -inline -not -regexp [lreverse [lrange $names 0 $position]] {^(dummy|DUMMY)$}]
                    }
                    lassign [dict get $parts $neighbour] model w l
                    set net $body
                    if {$net eq ""} {
                        set net [expr {[string match n* $model] ? "vss" : "vdd"}]
                    }
                    lappend members [list DUMMY[llength $used] $model $w $l $net $net $net $net]
                    lappend used DUMMY[llength $used]
                } else {
                    lassign [dict get $parts $name] model w l drain gate source bulk
                    lappend members [list $name $model $w $l $drain $gate $source $bulk]
                    lappend used $name
                }
            }
            lappend wells $members
        }
        lappend layout $wells
    }
    foreach name [dict keys $parts] {
        if {[lsearch -exact $used $name] < 0} {
            error "$cell: $name is in the device table but not in the floorplan"
        }
    }

    measure $parts
    load $cell

    # Row kinds and widths. Every row is centred on the widest one, so that a row drawn
    # symmetrically is symmetric about the cell's centre line.
    set kinds {}
    set widths {}
    foreach wells $layout {
        set kind ""
        set width 0.0
        foreach members $wells {
            foreach member $members {
                lassign $member name model w l drain gate source body
                lassign [ring_size $model $w $l] hw hh
                set type [string index $model 0]
                if {$kind ne "" && [string map {iso n} $kind] ne $type} {
                    error "$cell: row of $name mixes nfets and pfets"
                }
                if {$type eq "n" && $body ne "vss"} {set type iso}
                if {$kind ne "iso"} {set kind $type}
                set width [expr {$width + 2 * $hw}]
            }
        }
        set gap [expr {$kind eq "iso" ? $iso_gap : $well_gap}]
        lappend kinds $kind
        lappend widths [expr {$width + $gap * ([llength $wells] - 1)}]
    }
    set axis [expr {[tcl::mathfunc::max {*}$widths] / 2.0}]
    set cell_flips [dict get $flipped $cell]

    # Rows from the top down: north channel (gates), devices, south channel (drains,
    # sources, bodies), except for the flipped terminals. Every terminal is strapped
    # straight to its net's track.
    set y 0.0
    set straps {}
    set channels {}
    set isolated {}
    foreach wells $layout kind $kinds width $widths {
        set height 0.0
        set north {}
        set south {}
        set sides {}
        foreach members $wells {
            foreach member $members {
                lassign $member name model w l drain gate source body
                lassign [ring_size $model $w $l] hw hh
                set height [expr {max($height, $hh)}]
                set flips {}
                regsub {\.[0-9]+$} $name {} base
                if {[dict exists $cell_flips $base]} {
                    set flips [dict get $cell_flips $base]
                }
                set side [dict create gate north drain south source south]
                foreach terminal $flips {
                    dict set side $terminal [expr {[dict get $side $terminal] eq "north" ? "south" : "north"}]
                }
                dict set side body [expr {$body eq $source ? [dict get $side source] : "south"}]
                dict set sides $name $side
                foreach terminal {gate drain source body} net [list $gate $drain $source $body] {
                    if {[dict get $side $terminal] eq "north"} {
                        if {$net ni $north} {lappend north $net}
                    } elseif {$net ni $south} {
                        lappend south $net
                    }
                }
            }
        }
        if {$kind eq "iso" && "vdd" ni $north} {lappend north vdd}
        set margin [expr {$kind eq "iso" ? $frame + 1.0 : $channel_margin}]
        set lane(north) [llength $channels]
        set lane(south) [expr {$lane(north) + 1}]
        set start [expr {$y - $channel_margin}]
        lappend channels [list $start $north]
        set center [expr {$start - [llength $north] * $track_pitch - $margin - $height}]
        set start [expr {$center - $height - $margin}]
        lappend channels [list $start $south]
        set y [expr {$start - [llength $south] * $track_pitch - $channel_margin}]

        set x [expr {$axis - $width / 2.0}]
        set gap [expr {$kind eq "iso" ? $iso_gap : $well_gap}]
        set boxes {}
        foreach members $wells {
            if {$boxes ne ""} {set x [expr {$x + $gap}]}
            set left $x
            set top 0.0
            set last [expr {[llength $members] - 1}]
            foreach member $members index [lsearch -all $members *] {
                lassign $member name model w l drain gate source body
                lassign [ring_size $model $w $l] hw hh
                set x [expr {$x + $hw}]

                # A device right of the centre line is drawn mirrored, its drain right of
                # its gate. A well that lies wholly there has its body strap on the right.
                set mirrored [expr {$x > $axis + 0.01}]
                set sign [expr {$mirrored ? -1 : 1}]
                if {$index == 0} {set right_strap $mirrored}

                # The gate strap starts at the far gate contact, whose metal1 alone is
                # under the minimum area. A gate shorter than 0.5 um leaves no room for a
                # strap beside the drain and source straps, so it gets its near contact only.
                set side [dict get $sides $name]
                set far [expr {[dict get $side gate] eq "north" ? -1 : 1}]
                set contacts {1 1}
                set reach [expr {$hh - 0.2}]
                if {$l < 0.5} {
                    set far [expr {-$far}]
                    set contacts [expr {$far > 0 ? {1 0} : {0 1}}]
                    set reach [expr {$hh - 0.55}]
                }
                place $model $w $l $name $x $center $mirrored $contacts
                lappend straps [list $gate $x [expr {$center + $far * $reach}] $lane([dict get $side gate])]
                set offset [expr {$sign * ($l / 2.0 + $sd_offset)}]
                lappend straps [list $drain [expr {$x - $offset}] $center $lane([dict get $side drain])]
                lappend straps [list $source [expr {$x + $offset}] $center $lane([dict get $side source])]
                if {$index == ($right_strap ? $last : 0)} {
                    lappend straps [list $body [expr {$x - $sign * $hw}] $center $lane([dict get $side body])]
                }
                set top [expr {max($top, $hh)}]
                set x [expr {$x + $hw}]
            }
            lappend boxes [list $left [expr {$center - $top}] $x [expr {$center + $top}]]
        }
        if {$kind eq "iso"} {
            lappend isolated [list $boxes $center $height $lane(north)]
        }
    }

    load $cell
    foreach row $isolated {
        lassign $row boxes center height channel
        foreach tx [draw_isolation $boxes $center $height] {
            lappend straps [list vdd $tx $center $channel]
        }
    }

    # Trunks: one vertical metal3 line for each net on more than one track, and each port,
    # on the free slot nearest the middle of its straps so that its tracks stay short
    set trunks {}
    set cell_ports [dict get $ports $cell]
    set count [dict create]
    foreach channel $channels {
        foreach net [lindex $channel 1] {dict incr count $net}
    }
    # Slots lie in mirrored pairs about the centre line, and the second net of a matched
    # pair takes the mirror of its partner's slot where that is free.
    set taken {}
    set slots {}
    set lowest [expr {-int($axis / $trunk_pitch)}]
    set pairs [dict get $matched $cell]
    foreach net [dict keys $count] {
        if {[dict get $count $net] == 1 && $net ni $cell_ports} continue
        set xs {}
        foreach item $straps {
            if {[lindex $item 0] eq $net} {lappend xs [lindex $item 1]}
        }
        set slot [expr {int(round(([tcl::mathop::+ {*}$xs] / [llength $xs] - $axis) / $trunk_pitch - 0.5))}]
        set index [lsearch -exact $pairs $net]
        if {$index >= 0 && [dict exists $slots [lindex $pairs [expr {$index ^ 1}]]]} {
            set mirror [expr {-1 - [dict get $slots [lindex $pairs [expr {$index ^ 1}]]]}]
            if {$mirror ni $taken} {set slot $mirror}
        }
        for {set step 0} {1} {incr step} {
            set try [expr {$slot + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
            if {$try >= $lowest && $try ni $taken} break
        }
        lappend taken $try
        dict set slots $net $try
        dict set trunks $net [expr {$axis + ($try + 0.5) * $trunk_pitch}]
    }

    # Track ends, with the tracks of each matched pair widened to one mirrored span
    set ends [dict create]
    foreach channel $channels number [lsearch -all $channels *] {
        foreach net [lindex $channel 1] {
            set xs {}
            foreach item $straps {
                lassign $item snet sx sy target
                if {$snet eq $net && $target == $number} {lappend xs $sx}
            }
            if {[dict exists $trunks $net]} {lappend xs [dict get $trunks $net]}
            dict set ends $number $net [list [expr {[tcl::mathfunc::min {*}$xs] - $via2 / 2}] \
                [expr {[tcl::mathfunc::max {*}$xs] + $via2 / 2}]]
        }
    }
    foreach {first second} [dict get $matched $cell] {
        dict for {number tracks} $ends {
            if {![dict exists $tracks $first] || ![dict exists $tracks $second]} continue
            lassign [dict get $tracks $first] a1 a2
            lassign [dict get $tracks $second] b1 b2
            set x1 [expr {min($a1, 2 * $axis - $b2)}]
            set x2 [expr {max($a2, 2 * $axis - $b1)}]
            dict set ends $number $first [list $x1 $x2]
            dict set ends $number $second [list [expr {2 * $axis - $x2}] [expr {2 * $axis - $x1}]]
        }
    }

    set order {}
    foreach channel $channels number [lsearch -all $channels *] {
        set lengths [dict map {net span} [dict get $ends $number] {
            expr {[lindex $span 1] - [lindex $span 0]}
        }]
        lappend order [list [lindex $channel 0] \
            [arrange [lindex $channel 1] [dict get $matched $cell] $lengths]]
    }
    set channels $order

    # Tracks and straps
    set spans [dict create]
    foreach channel $channels number [lsearch -all $channels *] {
        lassign $channel start nets
        foreach net $nets index [lsearch -all $nets *] {
            set ty [expr {$start - ($index + 0.5) * $track_pitch}]
            foreach item $straps {
                lassign $item snet sx sy target
                if {$snet ne $net || $target != $number} continue
                set half [expr {$strap / 2.0}]
                set reach [expr {$via1 / 2 + 0.06}]
                rect metal1 [expr {$sx - $half}] [expr {min($sy, $ty - $reach)}] \
                    [expr {$sx + $half}] [expr {max($sy, $ty + $reach)}]
                rect metal1 [expr {$sx - $via1 / 2}] [expr {$ty - $reach}] \
                    [expr {$sx + $via1 / 2}] [expr {$ty + $reach}]
                rect via1 [expr {$sx - $via1 / 2}] [expr {$ty - $via1 / 2}] \
                    [expr {$sx + $via1 / 2}] [expr {$ty + $via1 / 2}]
            }
            if {[dict exists $trunks $net]} {
                set tx [dict get $trunks $net]
                rect via2 [expr {$tx - $via2 / 2}] [expr {$ty - $via2 / 2}] \
                    [expr {$tx + $via2 / 2}] [expr {$ty + $via2 / 2}]
                dict lappend spans $net $ty
            }
            lassign [dict get $ends $number $net] x1 x2
            rect metal2 $x1 [expr {$ty - $track / 2}] $x2 [expr {$ty + $track / 2}]
            if {![dict exists $trunks $net]} {
                label_net $net [expr {$x1 + 0.1}] $ty metal2 $cell_ports
            }
        }
    }

    # A port that no device reaches yet keeps a labelled stub at the top
    foreach net $cell_ports {
        if {![dict exists $spans $net]} {
            for {set try $lowest} {$try in $taken} {incr try} {}
            lappend taken $try
            set tx [expr {$axis + ($try + 0.5) * $trunk_pitch}]
            dict set trunks $net $tx
            dict set spans $net [list -0.3 -0.3]
        }
    }
    dict for {net ys} $spans {
        set tx [dict get $trunks $net]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - $via2}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + $via2}]
        rect metal3 [expr {$tx - $trunk / 2}] $y1 [expr {$tx + $trunk / 2}] $y2
        label_net $net $tx [expr {$y2 - $trunk / 2}] metal3 $cell_ports
    }
    gds write build/layout/$cell.gds
}

proc label_net {net x y layer cell_ports} {
    box [u [expr {$x - 0.05}]] [u [expr {$y - 0.05}]] [u [expr {$x + 0.05}]] [u [expr {$y + 0.05}]]
    label $net c $layer
    set index [lsearch -exact $cell_ports $net]
    if {$index >= 0} {
        port make [expr {$index + 1}]
    }
}

# Deep n-well under an isolated row: an n-well frame tapped to vdd around it, and an
# n-well bar between neighbouring p-wells.
proc draw_isolation {boxes center height} {
    set pwell 0.265        ;# ring centre line to the generator's p-well edge
    set left [expr {[lindex $boxes 0 0] - $pwell}]
    set right [expr {[lindex $boxes end 2] + $pwell}]
    set bottom [expr {$center - $height - $pwell}]
    set top [expr {$center + $height + $pwell}]
    set inside 1.1
    set outside 0.5
    rect dnwell [expr {$left - $inside}] [expr {$bottom - $inside}] \
        [expr {$right + $inside}] [expr {$top + $inside}]
    foreach {x1 y1 x2 y2} [list \
            [expr {$left - $inside - $outside}] $top [expr {$right + $inside + $outside}] [expr {$top + $inside + $outside}] \
            [expr {$left - $inside - $outside}] [expr {$bottom - $inside - $outside}] [expr {$right + $inside + $outside}] $bottom \
            [expr {$left - $inside - $outside}] $bottom $left $top \
            $right $bottom [expr {$right + $inside + $outside}] $top] {
        rect nwell $x1 $y1 $x2 $y2
    }
    foreach this [lrange $boxes 0 end-1] next [lrange $boxes 1 end] {
        rect nwell [expr {[lindex $this 2] + $pwell}] $bottom [expr {[lindex $next 0] - $pwell}] $top
    }

    # vdd taps down both sides of the frame, so that the frame's strapping is symmetric
    set taps {}
    foreach tx [list [expr {$left - ($inside + $outside) / 2.0}] [expr {$right + ($inside + $outside) / 2.0}]] {
        rect nsubdiff [expr {$tx - 0.17}] [expr {$bottom + 0.3}] [expr {$tx + 0.17}] [expr {$top - 0.3}]
        rect nsubdiffcont [expr {$tx - 0.085}] [expr {$bottom + 0.42}] [expr {$tx + 0.085}] [expr {$top - 0.42}]
        rect viali [expr {$tx - 0.085}] [expr {$bottom + 0.42}] [expr {$tx + 0.085}] [expr {$top - 0.42}]
        rect metal1 [expr {$tx - 0.115}] [expr {$bottom + 0.39}] [expr {$tx + 0.115}] [expr {$top - 0.39}]
        lappend taps $tx
    }
    return $taps
}

# Cells to draw: all of them, or those named in CORE_CELLS
file mkdir build/layout
snap internal
set cells [dict keys $floorplan]
if {[info exists env(CORE_CELLS)]} {
    set cells $env(CORE_CELLS)
}
foreach cell $cells {
    if {[catch {draw_cell $cell} message]} {
        puts stderr "core.tcl: $message"
        exit 1
    }
}
quit -noprompt
