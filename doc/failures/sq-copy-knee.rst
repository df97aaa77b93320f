Sensor copies near their knee compress the N cell
=================================================

With short sensors the sqn outputs gave 11.95 uS against a core of 13.2 uS and compressed
11 % at 0.2 V differential (a design-time scratch deck (not kept) at tt,
schematic netlist, 0.8 uA). The sensor and its copies ran at about 0.3 V of Vsd with a Vdsat
of 0.3 V. As the signal current grows, the copy's cascode needs more Vsg, so the copy's Vsd
falls while the sensor's stays put, and the copy slides into triode.

Wider sensors (4 um by 2 um, Vdsat 0.18 V) and a lower vcp, which puts the input drains at
1.40 V, bring the cell to 12.99 uS and -2.8 % at 0.2 V. Lowering the drains further costs G
at a common mode of VDD (1.38 V gave -4 % at 1.8 V), so this is where the first cut stops.
The same mechanism caps the output resistance at 1.35 V (13 Mohm for sqn and 8 Mohm for sqp
at tt, a design-time scratch deck (not kept)). The next step is a
separate, lower gate bias for the output cascodes, so the copies get Vsd margin of their own
without moving the input drains.
