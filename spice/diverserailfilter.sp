* diverserailfilter: second-order Butterworth gm-C lowpass, 250 kHz, rail-to-rail input

* Filter core, all of the analog circuit. The CMFB sense gates are brought out (cs1p cs1n,
* cs2p cs2n) so that the CMFB bench can break each loop there, and test_en comes in from the
* controller; the top level below ties the sense gates to their nodes and adds the controller.
.subckt diverserailfilter_core inp inn outp outn ib rst_n test_en tstp tstn ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5
+ n1p n1n cs1p cs1n cs2p cs2n vdd vss

* bias mirrors: ib sinks 1 uA into the chip
xmib ib ib vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xmfold pbias ib vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xmpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xmpin ib_in pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xmpfw ib_fw pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xmpfb ib_fb pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xmpcm1 ib_cm1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xmpcm2 ib_cm2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xmpref rep_n pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* reference ladder: vcmo 0.6 VDD, vhalf 0.5 VDD, vref_int 0.3 VDD, ten 180 kohm units
xr1 vdd l1 vss sky130_fd_pr__res_high_po_0p35 L=179 mult=1 m=1
xr2 l1 l2 vss sky130_fd_pr__res_high_po_0p35 L=179 mult=1 m=1
xr3 l2 l3 vss sky130_fd_pr__res_high_po_0p35 L=179 mult=1 m=1
xr4 l3 vcmo vss sky130_fd_pr__res_high_po_0p35 L=179 mult=1 m=1
xr5 vcmo vhalf vss sky130_fd_pr__res_high_po_0p35 L=179 mult=1 m=1
xr6 vhalf l6 vss sky130_fd_pr__res_high_po_0p35 L=179 mult=1 m=1
xr7 l6 vref_int vss sky130_fd_pr__res_high_po_0p35 L=179 mult=1 m=1
xr8 vref_int l8 vss sky130_fd_pr__res_high_po_0p35 L=179 mult=1 m=1
xr9 l8 l9 vss sky130_fd_pr__res_high_po_0p35 L=179 mult=1 m=1
xr10 l9 vss vss sky130_fd_pr__res_high_po_0p35 L=179 mult=1 m=1
* tap filters: the ladder is about 0.5 Mohm at each tap
xcf1 vcmo vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xcf2 vhalf vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xcf3 vref_int vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1

* vref_in: midway between replicas of the N cell's lower edge and the P cell's upper edge
* N edge: an input device at the level shifter's current density, over 35 kohm
xmrep rep_n rep_n rep rep sky130_fd_pr__nfet_01v8_lvt L=8 W=1.08 nf=1 ad=0.31 as=0.31 pd=2.74 ps=2.74 nrd=0.27 nrs=0.27 sa=0 sb=0 sd=0
xrrep rep vss vss sky130_fd_pr__res_high_po_0p35 L=38 mult=1 m=1
* P edge: an input device of sqp with its well on its source, at the P level shifter's density
xmrepp rep_p rep_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4.5 W=1.05 nf=1 ad=0.30 as=0.30 pd=2.68 ps=2.68 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0
xmreps1 rep_p ib vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xmreps2 rep_p ib vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
* midpoint divider, 720 kohm a side, so the replicas see at most about 0.2 uA of each other
xrmid1 rep_n rm1 vss sky130_fd_pr__res_high_po_0p35 L=179 mult=1 m=1
xrmid2 rm1 rm2 vss sky130_fd_pr__res_high_po_0p35 L=179 mult=1 m=1
xrmid3 rm2 rm3 vss sky130_fd_pr__res_high_po_0p35 L=179 mult=1 m=1
xrmid4 rm3 vref_in vss sky130_fd_pr__res_high_po_0p35 L=179 mult=1 m=1
xrmid5 vref_in rm5 vss sky130_fd_pr__res_high_po_0p35 L=179 mult=1 m=1
xrmid6 rm5 rm6 vss sky130_fd_pr__res_high_po_0p35 L=179 mult=1 m=1
xrmid7 rm6 rm7 vss sky130_fd_pr__res_high_po_0p35 L=179 mult=1 m=1
xrmid8 rm7 rep_p vss sky130_fd_pr__res_high_po_0p35 L=179 mult=1 m=1
xcf4 vref_in vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1

* input common-mode sense, 1.2 Mohm per side in six units
xrsp1 inp sp1 vss sky130_fd_pr__res_high_po_0p35 L=200 mult=1 m=1
xrsp2 sp1 sp2 vss sky130_fd_pr__res_high_po_0p35 L=200 mult=1 m=1
xrsp3 sp2 sp3 vss sky130_fd_pr__res_high_po_0p35 L=200 mult=1 m=1
xrsp4 sp3 sp4 vss sky130_fd_pr__res_high_po_0p35 L=200 mult=1 m=1
xrsp5 sp4 sp5 vss sky130_fd_pr__res_high_po_0p35 L=200 mult=1 m=1
xrsp6 sp5 vcm_in vss sky130_fd_pr__res_high_po_0p35 L=200 mult=1 m=1
xrsn1 inn sn1 vss sky130_fd_pr__res_high_po_0p35 L=200 mult=1 m=1
xrsn2 sn1 sn2 vss sky130_fd_pr__res_high_po_0p35 L=200 mult=1 m=1
xrsn3 sn2 sn3 vss sky130_fd_pr__res_high_po_0p35 L=200 mult=1 m=1
xrsn4 sn3 sn4 vss sky130_fd_pr__res_high_po_0p35 L=200 mult=1 m=1
xrsn5 sn4 sn5 vss sky130_fd_pr__res_high_po_0p35 L=200 mult=1 m=1
xrsn6 sn5 vcm_in vss sky130_fd_pr__res_high_po_0p35 L=200 mult=1 m=1

* transconductors: only gm_in is trimmed, the integrators sit at code 32
xgin inp inn o1p o1n vcm_in vref_in ib_in ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 in_sn1 in_sn2 in_sp1 in_sp2 vdd vss gm_r2r
xgfw n1p n1n outp outn vhalf vref_int ib_fw vss vss vss vss vss vdd fw_sn1 fw_sn2 fw_sp1 fw_sp2 vdd vss
+ gm_r2r
xgfb outn outp n1p n1n vhalf vref_int ib_fb vss vss vss vss vss vdd fb_sn1 fb_sn2 fb_sp1 fb_sp2 vdd vss
+ gm_r2r
* damping: gm_fw's second output pair, crossed into node 1
xdamp fw_sn1 fw_sn2 fw_sp1 fw_sp2 n1n n1p vdd vss outcopy

* integrating capacitors, each split in two halves with swapped plates; C1 about half of C2 in
* total node capacitance for Q = 0.707, both sized so that the cutoff's spread over the ranges
* (ss, 70 C, 1 pF per side lowest; ff, 0 C, unloaded highest) sits inside 170 to 350 kHz
xc1a n1p n1n sky130_fd_pr__cap_mim_m3_1 W=39 L=39 MF=1 m=1
xc1b n1n n1p sky130_fd_pr__cap_mim_m3_1 W=39 L=39 MF=1 m=1
xc2a outp outn sky130_fd_pr__cap_mim_m3_1 W=54.8 L=54.8 MF=1 m=1
xc2b outn outp sky130_fd_pr__cap_mim_m3_1 W=54.8 L=54.8 MF=1 m=1

* common-mode feedback
xcm1 n1p n1n cs1p cs1n vcmo ib_cm1 vdd vss cmfb
xcm2 outp outn cs2p cs2n vcmo ib_cm2 vdd vss cmfb

* test switches: S1 closed in normal mode, S2 in test mode
xs1p o1p n1p normal_en vdd vss tgate
xs1n o1n n1n normal_en vdd vss tgate
xs2p o1p tstp test_en vdd vss tgate
xs2n o1n tstn test_en vdd vss tgate
xinvp normal_en test_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xinvn normal_en test_en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0

* rst_n pull-down: two long devices in series, well under 1 uA when driven high
xmpd1 rst_n vdd pd vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xmpd2 pd vdd vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

* estimated wire loads of the top-level routes
cw1 n1p vss 10f
cw2 n1n vss 10f
cw3 outp vss 10f
cw4 outn vss 10f
cw5 o1p vss 8f
cw6 o1n vss 8f
cw7 vcm_in vss 5f
cw8 vref_in vss 5f
.ends diverserailfilter_core

.subckt diverserailfilter inp inn outp outn ib sclk sdi rst_n tstp tstn ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 vdd vss
xcore inp inn outp outn ib rst_n test_en tstp tstn ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 n1p n1n n1p n1n outp outn vdd vss
+ diverserailfilter_core

* test controller, co-simulated in Icarus: pins sensed at VDD/2, test_en driven at the corner's VDD
.model ctrl_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model ctrl_out dac_bridge(out_low=0 out_high={vdd})
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/test_ctrl.vvp"]
actrl_in [sclk sdi rst_n] [sclk_d sdi_d rst_n_d] ctrl_in
actrl [sclk_d sdi_d rst_n_d] [test_en_d] ctrl_rtl
actrl_out [test_en_d] [test_en] ctrl_out

.ends diverserailfilter
