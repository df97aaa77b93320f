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
   * - peak supply current with inp held at 0 V, at VDD
     - 124 uA, 92 uA
     - overload, tt
   * - common-mode recovery to 20 mV after release from 0 V, from VDD
     - 3.6 us, 2.7 us
     - overload, tt
   * - final common-mode error after either release
     - 3.0 mV
     - overload, tt
   * - distance of the 20 kHz tone's gain from 1 after release from 0 V, from VDD
     - 1.18 %, 1.18 %
     - overload, tt
