Lift mirror into the P output runs out of headroom
==================================================

The handover lift takes the smaller generator current from a series chain: a PMOS copy of
the N half on top, a diode in the middle and an NMOS copy of the P half at the bottom. The
diode's mirrors sink the lift from the P output node and from a PMOS mirror for the N output.
With lvt devices in the chain, the operating-point scan a design-time scratch deck (not kept) at
tt (vcm = 0.75 V, vref = 0.75 V) showed the mirror into the P output with 29 mV across it, so
the lift it delivered there depended on node voltages rather than on the chain current.

Above vref the P copy is the smaller one, the PMOS copy drops into triode and the chain lifts
the diode's source to about a gate drive below the N limiter node. That sits within a few tens
of millivolts of the P output node, which is one PMOS gate drive below vdd.

The chain diode and its two mirrors are now regular-Vt nfet_01v8, which moves their common
source down by the threshold difference. The same scan gives 129 mV (saturation needs 58 mV)
at tt. At ss_cold the mirror still touches triode near vcm = 0.70 V (33 mV), where the lift is
small.
