The rail-end fix raised the filter's noise over its limit
=========================================================

With vcl, the raised sensor drains and the wide sensors in place, the noise bench at ff_hot
(schematic) read 321.4 uVrms against the specification's 300 uVrms, up from 299.5 uVrms.

Cell-level noise runs in a design-time scratch deck (not kept; sqn alone at ff, 70 C, 0.8 uA,
vcm = VDD/2, input-referred from 100 Hz to 1 MHz) split the rise. The first cut gave
119.6 uV. The own bias vcl alone gave 124.8 uV: with d3 lifted, the level-shifter source M5
runs at 0.27 V of Vsd against a Vsd(sat) of 0.23 V, and its output conductance turns the
noise on d3 into level-shifter current. The wide sensors added the rest (128.9 uV), since
they carry the same current with more gm.

The noise of sqn is thermal and each non-input device's share follows its gm (as in "Sinks and
output mirrors dominate the noise of sqn"), so we lowered the current of every device that hangs on nb. The
diode MNB went from 1 um to 3 um wide with the fold sinks M11 and M12 and the sensor sinks M13
and M14 unchanged, so they now carry a twenty-first of I_N instead of a seventh. MNC and MNCL
were widened in step so the cascode bias currents stay where they were. The same scratch deck
then gives 116.8 uV, and the noise bench at ff_hot gives 284.9 uVrms.

Three times wider level-shifter sources (M5, M6 and MB together) also brought the cell to
117.4 uV, but MB's larger width lowered nb's current with it, which moved the cascode biases
and took the deviation from linear to -4.9 %. That version was dropped.
