Wide sensors moved the cutoff away from its test-mode prediction
================================================================

With 12 um by 2 um sensors and copies in sqn and outcopy, the testmode bench at tt (schematic)
gave a test-mode prediction error of 12.3 %, against the specification's 8 % and 5.5 % in the
first cut. The predicted cutoff was 260.7 kHz and the simulated one 297.3 kHz.

The prediction assumes Q = 0.707, and two things had raised Q. The sensor node carried three
24 um2 gates in sqn (five in gm_fw), and the follower now runs at a third of its first-cut
current for noise, so the cell lagged 4.0 degrees at 250 kHz instead of 2.6 degrees
(sqn alone at vcm = VDD/2, tt, a design-time scratch deck, not kept). And the damping copy in
outcopy gave 1.5 % less G than gm_fw's main output, where the first cut gave 2.3 % more: the
wider cascode-bias diode MCPN had put outcopy's cascode bias 46 mV above sqn's vcp, which takes
Vsd from its copies.

The sensors and copies are now 6 um by 1 um, the same W/L on a quarter of the gate area, which
brings the lag to 2.9 degrees, and MCPN is back at 0.42 um, which puts the damping copy 2.2 %
above the main output as in the first cut. The testmode bench at tt then gives 6.0 %. The short
sensors cost 0.3 % of extra compression in sqn and leave input_noise at 288.7 uVrms at ff_hot
(noise bench).
