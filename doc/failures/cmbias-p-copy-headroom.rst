The P output copy ran out of headroom at slow corners
=====================================================

The first cut's P plateau sat up to 7 % under the N plateau at ss_cold and sf while the
devices themselves say it should be higher there. Tabulating the generator first showed the
loss in cmbias, not in sqp: with vref at 0.75 V the P output at full share was 1.566 uA at
tt but 1.291 uA at ss_cold (vcm = 0 V) and 1.389 uA at sf, and at ss_cold it rose from
1.29 uA to 1.46 uA between 0 V and 0.6 V, which is the tilt of the P-only range
(design-time scratch deck, not kept, cmbias alone on diode loads, schematic).

An operating point at ss_cold showed the sense diode M13P at 243 nA per unit against
168 nA in its copy M15P. The copy had 66 mV of Vds (80 mV at sf). When the P half limits,
its input device goes into triode and pulls the sense node up to about vref plus the level
shifter's Vsg, so the copies' common source sits one sense Vgs below that. The copies'
drain is the output diode node, one Vsg of a strongly inverted W 0.5 um, L 20 um unit
(0.99 V at ss_cold) below vdd. At 1.71 V and with slow thresholds the two met.

Three changes give the copy its headroom back. vref_in sits midway between the edge
replicas, 0.674 V at ss_cold instead of 0.783 V, which lowers the sense node. The P input
pair is twice as wide, so the level shifter's Vsg is lower. The output diode is now 92 units
of W 0.42 um, L 20 um in weak inversion, whose Vsg at ss_cold is 0.83 V. With a 150 um2 P
pair the P output at full share lay between 1.52 uA and 1.58 uA at the five corners before
the trim was added, and with the pair the generator has now it lies within 1.5 % of its tt
value at every corner, with no tilt over the P-only range (same scratch deck; the table is
in the bias generator document).
