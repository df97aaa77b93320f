vref_in put mid-rail inside the handover
========================================

The first vref_in replica was a diode-connected nfet_01v8_lvt at 1 uA over a 180 kohm unit.
It gave 0.848 V at tt (operating point of the filter), and the ac bench showed the gain
rippling +-0.6 dB between 0.80 V and 0.95 V of input common mode, with mid-rail (0.9 V) in the
middle of it. gm_in at mid-rail was then not the N cell alone, unlike gm_fb, which the plan
requires. The cause was the replica's resistor, which added 0.18 V to a Vgs that already
carries the N cell's overdrive at this current. The resistor is now 90 kohm, giving 0.742 V
at tt, 0.783 V at ss_cold and 0.695 V at ff_hot, and the mid-rail point sits on the flat N-only
part at tt. At ss_cold VDD/2 (0.855 V) is still only 72 mV above vref_in, inside the width
over which the generator's smaller output dies, which is part of the open ss_cold handover.
