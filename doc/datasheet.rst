diverserailfilter datasheet
===========================

diverserailfilter is a fully differential second-order Butterworth gm-C lowpass with a 250 kHz
cutoff and unity gain, for SKY130. Its input accepts a common mode from 0 V to VDD, single-ended
or differential. The gain over the input common mode is trimmed once in production (gm_in's P
scale, a 6-bit code at 27 C and 1.8 V) and the offset is untrimmed. Each figure names its run and
says whether it came from the model, the schematic (xschem cell netlists with estimated wire
loads and junction areas) or the extracted layout of sqn, sqp and cmbias. The whole filter
comes to about 0.56 mm2, of which the three drawn cmbias cells take 0.35 mm2 (see Area).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - supply
     - 1.71 V to 1.89 V
   * - temperature
     - 0 C to 70 C
   * - bias current
     - 1 uA sunk into ib
   * - input source
     - 10 kohm per side (every bench drives the inputs through it)
   * - output load
     - up to 1 pF per side
   * - corners simulated
     - tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, 0 C, high R and C), ff_hot (ff, 1.89 V,
       70 C, low R and C), sf and fs (1.8 V, 27 C), mismatch at tt with fixed seeds

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.71 V to 1.89 V
   * - inp, inn
     - input
     - signal, common mode 0 V to VDD; 2.4 Mohm differential input resistance from the
       common-mode sense
   * - outp, outn
     - output
     - filter output, common mode 0.6 VDD
   * - ib
     - input
     - 1 uA bias, sunk into the chip
   * - sclk, sdi
     - input
     - serial key clock and data
   * - rst_n
     - input
     - asynchronous reset, active low, pulled down on chip (normal mode when it floats)
   * - tstp, tstn
     - inout
     - test pads; in test mode they carry gm_in's output current and must be held at VDD/2

Test mode
---------

The test mode lets the tester measure gm_in's G at the pads and from it predict the cutoff, and
it sets the P trim code. The procedure is below. The testmode bench runs it at every corner with
DC steps of 8 us (14 us for the first step at each common mode).

.. list-table::
   :header-rows: 1

   * - step
     - what the tester does
     - values
   * - reset
     - holds rst_n low, then raises it; the filter is in normal mode
     -
   * - key
     - sends the key on sdi MSB first, one bit per rising sclk edge, changing sdi only while
       sclk is low
     - 16'hA5C6
   * - frame end
     - raises sdi during the high phase of the 16th clock (the stop); any other frame locks the
       controller out until the next reset
     -
   * - entry
     - S1 opens and gm_in's outputs are connected to tstp and tstn, which the tester holds
     - tstp and tstn at VDD/2
   * - steps
     - forces DC differential steps at the input and reads I_tstp - I_tstn
     - 0, +-25 mV and +-50 mV
   * - G
     - the linear term of a cubic fit of I_tstp - I_tstn against the step, divided by 2
     - offset and the cubic bend drop out
   * - prediction
     - the half-power frequency of the biquad with the mid-rail G and the node capacitances of
       the corner
     - input common mode VDD/2
   * - trim code
     - G_P/G_N from G at 0.3 V (P cell alone) and VDD - 0.3 V (N cell alone), successive
       approximation over ptrim5 to ptrim0 from code 32, the code above the result measured too;
       0 or 63 is flagged as saturated, and the code is held on ptrim0 to ptrim5 by the chip's
       fuse or register block
     - 27 C and 1.8 V, once
   * - exit
     - pulls rst_n low, which returns the filter to normal mode at once
     -

Figures
-------

Noise is the .noise estimate of ngspice (inoise_total, 100 Hz to 1 MHz); ngspice's devices are
silent in a transient. input_noise is taken at mid-rail, where gm_in's N cell alone carries the input.
input_noise_over_cm is the largest over the input common mode, on a grid of at most 0.15 V
from 0 V to VDD after the trim search, and input_noise_over_cm_ss_hot is the same at ss,
70 C, 1.71 V with high R and C. Below the handover, where sqp carries the input, the noise at
tt is 74 uVrms higher than at mid-rail (clean-clone run of .ci/run, extracted core), and both
rows are open. input_noise holds at mid-rail at the five locked corners; at ss, 70 C, 1.71 V
with high R and C, where the cutoff is lowest, the mid-rail figure is over the limit as well
(row input_noise_ss_hot, open). The cutoff rows at the crossings (cutoff_ff_cold,
cutoff_ff_cold_no_load and cutoff_ss_hot) come from the cutoff bench, which measures the
mid-rail cutoff against the 100 Hz gain with 1 pF per side and unloaded. The rows still open
are listed, with their reasons, in ``signoff/pending``.

.. include:: datasheet_figures.rst

gain_flatness is open at ff_hot and ss_cold: at ss_cold a notch near 0.73 V, narrower than the
ac bench's 5 mV steps, goes below -0.5 dB between the bench's points, so the figure above for
ss_cold is the bench's grid and not the depth of the notch.

Supply current over the input common mode, from the idd bench at tt (extracted core, the average
over 20 us at each common mode, clean-clone run of .ci/run). supply_current is the largest of
the three.

.. list-table::
   :header-rows: 1

   * - input common mode
     - supply current
   * - 0 V
     - 64.1 uA
   * - VDD/2
     - 53.1 uA
   * - VDD
     - 53.0 uA

The model bench (``benches/model.py``) fits the Python model to runs of gm_r2r (extracted core)
and of the filter's nodes at each corner, and compares its cutoff with an AC run of the whole
filter at the same corner: 249.7 against 248.1 kHz at tt (0.66 %), 222.4 against 220.8 kHz at
ss_cold (0.71 %), 275.1 against 273.4 kHz at ff_hot (0.63 %), 247.9 against 246.2 kHz at sf
(0.69 %) and 249.2 against 247.6 kHz at fs (0.64 %), in the model bench of the clean-clone
run of .ci/run. The model's own gain deviation over the input common mode there is 0.38,
0.82, 0.49, 0.76 and 0.34 dB at code 32, its own trim search finds codes 24, 16, 33, 19 and 33,
and its THD at 0.3 V is -41.9, -44.1, -40.6, -46.3 and -41.1 dB. The model's THD against amplitude, noise, SNR and dynamic
range at tt, ss_cold and ff_hot come from ``make model-sweeps`` on the extracted core and are
recorded in doc/model.rst. They are the model's figures, not transistor transients. With
single-ended drive at mid-rail, where the tone moves the common mode through the handover, the
model's THD and dynamic range do not hold: on transistors a 400 mVpp single-ended tone at
mid-rail fails -40 dB, and so does a differential one with the common mode inside the handover.
The model's records and its trim codes come from an earlier state of sqn, sqp and cmbias, whose
codes were lower than the shipped cells take.

Recorded runs outside the rows: ``make review`` (schematic, tt) and ``make
overload`` (extracted core, tt, ss_cold and ff_hot). In the overload run inp is held at 0 V and
then at VDD for 100 us each, with a 100 mVpp 20 kHz tone throughout, and the gain after each
release is compared with the gain before the overload; within 1 % is the aim.

.. include:: datasheet_runs.rst

P trim
------

ptrim0 to ptrim5 scale gm_in's P output from cmbias in 64 steps, code 32 being the design
value. The gain over the input common mode is trimmed once, at 27 C and 1.8 V, by the tester's
procedure under "Test mode"; the offset is untrimmed. The trim bench on the extracted core
(27 C, 1.8 V, runs ``trim`` at the five corners and at the crossings, see "Bias generator")
gives a range of -18.14 % to +20.68 % of G_P at tt, -16.81 % to +18.40 % at ss, -16.67 % to
+18.07 % at sf, -19.14 % to +22.46 % at ff and -19.03 % to +22.31 % at fs, in monotonic steps
of 0.51 % to 0.70 %.

The codes below are those the ac bench's own search printed in the clean-clone run of .ci/run
that the figures table comes from (extracted core, shipped cells); the thd bench's search found
the same codes and ratios at the five corners and in its five samples, which are the ac bench's
first five. G_P/G_N is measured at 0.3 V and VDD - 0.3 V at 27 C and 1.8 V, before the trim
(code 32) and after it. No run saturated.

.. list-table::
   :header-rows: 1

   * - run
     - code
     - saturated
     - G_P/G_N at code 32
     - G_P/G_N trimmed
   * - tt
     - 24
     - no
     - 1.048
     - 0.998
   * - ss_cold
     - 15
     - no
     - 1.099
     - 0.998
   * - ff_hot
     - 34
     - no
     - 0.984
     - 0.997
   * - sf
     - 19
     - no
     - 1.076
     - 1.001
   * - fs
     - 33
     - no
     - 0.995
     - 1.001
   * - tt, sample 1
     - 32
     - no
     - 1.001
     - 1.001
   * - tt, sample 2
     - 30
     - no
     - 1.010
     - 0.999
   * - tt, sample 3
     - 36
     - no
     - 0.974
     - 0.998
   * - tt, sample 4
     - 23
     - no
     - 1.056
     - 0.999
   * - tt, sample 5
     - 35
     - no
     - 0.979
     - 0.998
   * - tt, sample 6
     - 27
     - no
     - 1.032
     - 0.998
   * - tt, sample 7
     - 19
     - no
     - 1.085
     - 1.002
   * - tt, sample 8
     - 23
     - no
     - 1.054
     - 0.999
   * - tt, sample 9
     - 22
     - no
     - 1.062
     - 1.000
   * - tt, sample 10
     - 19
     - no
     - 1.082
     - 0.999

The gain over common mode after the trim is the gain_flatness row above. The whole filter's
gain over common mode is not simulated at code 32 again.

The model gives the gain error over common mode before the trim beside the one after it. Its
figures come from gm_in alone on the extracted core at each corner, in the model bench's runs
of ``make model-sweeps`` (doc/model.rst), where the model's own copy of the tester's search set
the code. That run was made on an earlier state of sqn, sqp and cmbias, whose codes were lower
than the shipped cells take (19, 9 and 29 below, against the codes above), so the table below
describes that state and not the shipped cells.

.. include:: model_trim.rst

On that earlier state the model's search found the codes that the ac bench found then at tt
and ss_cold, and 29 against 30 at ff_hot. Its common-mode grid is 25 mV, so it steps over
narrow notches that the ac bench's 5 mV steps find in the whole filter. The trimmed figure to
quote is therefore gain_flatness, and the model's is there to set beside the untrimmed one.

Offset
------

The offset is not trimmed. The offset bench (``benches/offset.sp``, ``make offset``) takes the
whole filter core in normal mode with both inputs at mid-rail through the fixture's 10 kohm,
reads the differential output at the operating point and divides it by the DC gain of the same
run (a 1 Hz AC point). The nominal circuit is symmetric, so its offset is zero and the figure
that matters is the spread over mismatch. The DC gain moves over the same samples too (0.89 to
1.13), because gm_in and gm_fb mismatch and the P trim is left at code 32 here.

.. include:: datasheet_offset.rst

Area
----

The area by block is below, written by ``scripts/area.py``. sqn, sqp and cmbias are drawn, and
their areas come from their sign-off run on the extracted layout (``signoff run
signoff/diverserailfilter_core.toml``, SIGNOFF PASS). The rest of the filter is not drawn yet,
so its blocks are estimated from their devices in the schematic and top-level netlists. The
controller's die comes from the flow bench's run (``make flow``). cmbias is large because its
P output mirror and trim legs are 206 units of 0.42 um by 20 um. The blocks are added side by
side, with no MIM placed over other circuits, and the top-level routing and pads are left out.

.. include:: datasheet_area.rst

Plots
-----

Gain at 10 kHz against the input common mode from the ac bench, and gm of gm_r2r from the gm
bench, at the five corners, both after the trim search and on the extracted core, from the
clean-clone sign-off run (``scripts/plots.py``). The core's layout is in doc/layout.rst.

.. image:: gain_vs_common_mode.png

.. image:: gm_vs_common_mode.png

THD against input amplitude from the model at tt, ss_cold and ff_hot, from the records of
``make model-sweeps`` (doc/model.rst), drawn by ``scripts/plots.py --model-thd``.

.. image:: model_thd_vs_amplitude.png
