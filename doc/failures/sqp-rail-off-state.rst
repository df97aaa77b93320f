The level-shifter detector does not see a starved P cell at a rail input either
===============================================================================

sqp's off-state clamp watches d3 and d4, which rise to the source node when a level shifter is
starved. The cells bench drives a second sqp with inn at 0.3 V, moves inp from 0.3 V to VDD
and removes the bias current at 20 us. At tt (cells bench, schematic) that cell still drew
7.27 uA 40 us later, with 302 nA of differential output current.

The mechanism is the mirror image of the one in sqn. With inp at VDD, M4 is off, the loop
drives g10 to vss before the bias goes, and M10 then holds s2 near vdd, so M2 (gate on inn)
feeds its sensor. d4 sits at vss rather than rising, so neither detector fires.

Like sqn, the cell now also watches its own bias. Without bias the cascode bias vcp rises
towards vdd through its diode and vcn falls, so a long regular-Vt NMOS with its gate on vcp
(MSD3 for k1, MSD4 for k2) pulls the clamp gates low. Two versions failed on the way. With
the gate on pb, which also rises without bias, the detector fired with full bias at ff_hot,
where pb sits 0.81 V above vcn: k1 fell to 0.7 V and the working cell gave 0.06 uS (cells
bench, ff_hot). With the gate on vcp and the sources straight on vcn it held at every corner
with full bias, but a DC sweep of the bias (a design-time scratch deck, not kept) showed it
firing below 0.2 uA at tt, 13 % of the full bias. In the handover the P cell works at such
shares, and the gm bench at tt read 9.86 uS at 0.78 V against 13.45 uS at mid-rail
(gm_dev_pct 26.6 %).

The sources now sit on a diode MSD5 above vcn, which adds a threshold, so the detectors fire
below 0.02 uA at tt and ss_cold and below 0.05 uA at ff_hot. In the cells bench the off cell
then draws 6 nA at tt, 17 nA at ss_cold and 11 nA at ff_hot 40 us after the bias has gone, and
the clamp gates of the working cell sit within 0.03 mV of vdd at tt and 0.2 mV at ff_hot.
The gm bench at tt has no cliff at the P edge any more (gm_dev_pct 6.7 %, the rest being the
handover fit of cmbias).
