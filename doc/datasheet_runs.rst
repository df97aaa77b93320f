.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - P bias of an integrator's P cell (vcm = VDD/2, vref = 0.3 VDD)
     - 0.022 nA
     - review, tt
   * - generator outputs: P at vcm = 0 V, N at vcm = VDD, P at vcm = 0.95 V
     - 1.558 uA, 0.799 uA, 0.023 nA
     - review, tt
   * - smallest Vds - Vdsat of the level-shifter sources, N cell (vcm >= 0.8 V) and P cell
       (vcm <= 0.7 V)
     - 195 mV, 136 mV
     - review, tt
   * - static THD of gm_r2r at 0.2 V peak differential, vcm 0.3 V, VDD/2, VDD - 0.3 V
     - -49.5 dB, -42.3 dB, -42.4 dB
     - review, tt
   * - 50 mV and 20 mV chord over small-signal gm at mid-rail
     - 0.9978, 0.9997
     - review, tt
   * - gain of the 20 kHz tone before the overload (tt, ss_cold, ff_hot)
     - 0.9877, 0.9874, 0.9880
     - overload (make overload), extracted core
   * - peak supply current with inp held at 0 V, at VDD (tt, ss_cold, ff_hot)
     - 122.7 and 94.6 uA, 103.5 and 89.8 uA, 137.0 and 96.9 uA
     - overload (make overload), extracted core
   * - common-mode recovery to 20 mV after release from 0 V, from VDD (tt, ss_cold, ff_hot)
     - 6.3 and 3.1 us, 3.2 and 3.7 us, 6.6 and 2.1 us
     - overload (make overload), extracted core
   * - final common-mode error after either release (tt, ss_cold, ff_hot)
     - 3.6 mV, 4.6 mV, 2.2 mV
     - overload (make overload), extracted core
   * - change of the tone's gain after release from 0 V, from VDD, against the gain before (tt,
       ss_cold, ff_hot)
     - 0.022 and 0.007 %, 0.032 and 0.002 %, 0.044 and 0.031 %
     - overload (make overload), extracted core
