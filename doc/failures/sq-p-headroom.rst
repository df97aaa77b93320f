P cell at 1.6 uA leaves no handover window at ss_cold
=====================================================

sqp runs 1.6 uA per device with 1.05 um by 4.5 um pfet_01v8_lvt devices, for 13.15 uS at tt.
Its level shifter then needs about 0.95 V of Vsg, so the cell stops at an input common mode of
about 0.80 V at tt, 0.60 V at ss_cold and 1.00 V at ff_hot (G within 2 % of mid-range, small
signal, a design-time scratch deck (not kept)). The N cell starts at 0.70 V, 0.72
V and 0.65 V (``cmrange_sqn_CORNER.sp``, where CORNER is tt, ss_cold or ff_hot). The two cells
overlap by 0.10 V at tt and leave a gap of about 0.1 V at ss_cold.

The inversion level is set by G and the current, since gm/Id must be 13 uS / 2 / I_P. Running
the P devices nearer square law, as planned for THD at 0.3 V, costs exactly this headroom. A
full-bias current near 1.0 uA with wider devices would gain about 0.2 V on the P edge at the
price of weaker inversion. That choice belongs with the bias law and is not made here.
