Lifting the input drains puts narrow sensors at their knee
==========================================================

At ff, 70 C and 1.89 V the N cell lost 16 % of G with its inputs at VDD, because the level
shifter's drain d3 sat 0.48 V under its gate with Vtn at 0.37 V. The first try gave the
level-shifter folds M7 and M8 a cascode bias of their own (vcl, from a wide diode) and raised
vcp so that the sensor drains d1 and d2 followed, with the 4 um by 2 um sensors of the first
cut. In a design-time scratch deck (not kept; sqn alone at 0.8 uA, outputs held, schematic
netlist) the drains came up to VDD - 0.33 V at tt and the gate-drain margins at a VDD input
turned positive, but the cell's deviation from linear at 0.2 V differential went from -3.0 %
to -6.8 % at tt.

The sensors then run at 0.33 V of Vsd with a Vsd(sat) of 0.22 V at the 2.7 uA peak current, and
the copies lose a further 0.12 V as their cascodes take more Vsg. Both end in triode at the
peak, the copy deeper than the sensor.

The fix widens the sensors and their copies to 12 um by 2 um (Vsd(sat) 0.14 V at the peak) and
the copy cascodes to 24 um by 1 um, so their Vsg moves less with the signal. The same deck
then gives -1.5 % at tt and -2.2 % at ff_hot with the drains where the rail ends need them. The wider
sensor node cost about 1.5 degrees of phase at 250 kHz, so the sensors and copies were later
shortened to 6 um by 1 um at the same W/L (see "Wide sensors moved the cutoff away from its
test-mode prediction").
