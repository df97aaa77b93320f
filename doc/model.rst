Filter model
============

The model is a small numpy package (``model/``) that describes the filter by its node
equations, with every parameter taken from ngspice runs of the cells at the corner in hand. It
gives the cutoff that sign-off compares with the transistors (row model_agreement, at most 5 %),
the gain error over the input common mode, THD against amplitude for differential and
single-ended drive, and the input-referred noise and SNR. The long THD and SNR records come from
it, because they would take hours as transistor transients.

Equations
---------

Every transconductor is characterised by G, the current out of its outp per volt of
inp - inn. With the floating integrating capacitors, node 1 and node 2 obey

.. code-block:: text

   C1 s V1 = G_in Vin - G_fb V2 - G_d V1
   C2 s V2 = G_fw V1

   H(s) = G_fw G_in / (C1 C2 s^2 + G_d C2 s + G_fw G_fb)

G_d is the damping copy (outcopy on gm_fw). Each G is complex and is read from its AC run at
every frequency where H is evaluated, so the transconductors' excess phase is in the model.
C1 and C2 are the differential node totals: the MIM at the corner, the node parasitics, and on
node 2 half of the 1 pF load per side. The cutoff is where abs(H) falls to 1/sqrt(2) of its
value at 1 kHz, found by bisection. With all four G equal and C1 = C2/2 it is
G / (2 pi sqrt(C1 C2)), which the tests check.

The passband gain is G_in / G_fb, and only G_in moves with the input common mode, so the gain
error over common mode is the largest abs(20 log10(G_in(vcm) / G_in(VDD/2))) over a 25 mV grid.

Well below the cutoff node 2 settles where gm_fb's current cancels gm_in's, so the output is
V2 = fb^-1(in(Vin)). Each curve is a degree-9 polynomial with odd and even terms, fitted to the
cell's large-signal transfer. For single-ended drive (inn held at the common mode, inp moving)
the input common mode moves by half the signal, and gm_in's current is scaled by
G_in(vcm) / G_in(common mode). THD is the power of harmonics 2 to 9 against the fundamental.

Noise enters as a current density per transconductor (the differential output current,
(i_outp - i_outn)/2). gm_in, gm_fb and the damping copy inject at node 1 and gm_fw at node 2,
so the input-referred density is

.. code-block:: text

   Vn^2 = 4kT Rs + (In_in^2 + In_fb^2 + In_d^2) / abs(G_in)^2
          + In_fw^2 abs(C1 s + G_d)^2 / abs(G_fw G_in)^2

with Rs the 20 kohm of the benches' source. It is integrated from 100 Hz to 1 MHz, as the
noise row is. gm_fw's two outputs are taken as uncorrelated.

Where the parameters come from
------------------------------

``benches/model.py`` is a command bench. At the corner that sign-off hands it, it builds its
decks from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, runs them in ``$SIGNOFF_DIR`` with
sign-off's ngspice settings (``ngbehavior=hsa``), fits the model and prints its figures.

.. list-table::
   :header-rows: 1

   * - run
     - what it gives
   * - model_nodes: two filter cores, controller held in reset, one node driven with AC
       current while the other is shorted by 1 F
     - reference voltages, node common modes and the bias mirror currents at mid-rail; node
       admittances at 250 kHz; the MIMs alone
   * - model_cells: gm_r2r at that operating point (gm_in at mid-rail, gm_fw with its outcopy,
       gm_fb), outputs held at the node common modes
     - complex G from 100 Hz to 10 MHz, and ``.noise`` of each output current
   * - model_common_mode: gm_in alone, P trim at code 32
     - G_in at 10 kHz from 0 V to VDD in 25 mV steps, before the trim
   * - model_trim: gm_in alone, the tester's P trim search (27 C, 1.8 V), then the corner
     - the code, and G_in at 10 kHz over the same grid after the trim
   * - model_curves: gm_in at 0.3 V, VDD/2 and VDD - 0.3 V, and gm_fb, one slow ramp of
       +-0.45 V differential
     - the large-signal curves
   * - model_filter: the whole filter with its controller in reset, one AC analysis
     - the transistor cutoff

The node parasitics come from the admittance runs. Node 1's admittance holds the damping copy,
so C1 is Im(Y1) less Im(G_d), both at 250 kHz, over 2 pi 250 kHz. Node 2's admittance holds
no transconductance of its own node, so C2 is Im(Y2) over 2 pi 250 kHz plus half the load. The
bench fails if a run fails, a ramp is not quasi-static (falling and rising ramps apart by more
than 1 % of full scale), a curve fits worse than 1 % rms, or any figure is missing or not
finite.

The trim run uses the search that tester/trim.py writes for the cell benches, on the tester's
source names. vref_in is held at the corner's operating point while the search moves the supply
to 1.8 V, so away from tt the code can differ by a step from the one the whole filter finds.

``benches/model_sweeps.py FOLDER ...`` refits the model from the files that the bench left in
each run folder and gives THD against amplitude (50 to 800 mVpp, differential and single-ended,
at 0.3 V, VDD/2 and VDD - 0.3 V), the input-referred noise, the SNR of 100, 400 and 800 mVpp and
the dynamic range. Single-ended drive moves the input common mode by half the signal, along
G_in over common mode after the trim. The dynamic range is the largest amplitude of the grid up
to which THD stays at or under the -40 dB of the THD rows, over the noise. A dash in the THD
tables, where the fitted curves end or gm_fb can't balance gm_in, counts as a miss.

With single-ended drive at mid-rail, where the tone moves the common mode through the handover,
the model's THD and dynamic range do not hold: on transistors a 400 mVpp single-ended tone at
mid-rail fails -40 dB, and so does a differential one with the common mode inside the handover.
The quasi-static model does not follow a common mode that crosses the handover at the signal
rate, so the records mark the mid-rail single-ended dynamic range as withdrawn. The records and
the model's trim codes below come from an earlier state of sqn, sqp and cmbias; the shipped
cells take higher codes (see "P trim" in the datasheet).

Agreement
---------

The figures below come from hand runs of ``benches/model.py`` on one snapshot of the schematic
cell netlists (estimated wire loads), at each corner's model header. The cells were being
revised at the time, so the figures hold for that snapshot only, and the transistor figures
beside them come from the same snapshot.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - fc_transistor_khz
     - 267.7
     - 242.0
     - 289.4
   * - fc_model_khz
     - 269.4
     - 244.4
     - 291.2
   * - fc_error_pct
     - 0.64
     - 0.97
     - 0.63
   * - model_gain_dev_db
     - 0.39
     - 6.90
     - 1.62
   * - model_noise_uvrms
     - 263
     - 264
     - 283
   * - model_thd_low_db (400 mVpp)
     - -38.9
     - -41.2
     - -37.6
   * - model_thd_high_db (400 mVpp)
     - -89.0
     - -104.2
     - -85.4

The cutoff agrees within 1 % at all three corners, and the model reads about 1 % high at each
of them. The 6.9 dB of gain error at ss_cold is the handover hole between the P and N cells that
the design notes describe, which the model reproduces. Over common mode the model follows the transistors closely: on an
earlier snapshot of the cells at tt, benches/ac.sp gave 1.019 dB of gain error where the model
gave 1.029 dB, and the two G(vcm) curves agree point by point within 0.1 %.

Noise agrees less well, and THD at the high common mode not at all. The model counts only the
four transconductors and the source. The whole filter's ``.noise`` (benches/noise.sp, tt, same
snapshot) gives 281.7 uVrms against the model's 263, so the CMFBs, switches and references add
about 100 uVrms in quadrature, and the model's noise is a lower bound. At VDD - 0.3 V gm_in and gm_fb are both N cells
whose curves cancel almost exactly in the quasi-static model, which leaves only their
difference. The transistor filter at 20 kHz also has output-swing effects (node 2 moves
+-100 mV per side against the outputs' finite, nonlinear conductance), which the model holds
fixed, so its -89 dB is far below the thd bench's figure and must not be quoted as THD. The low
common-mode THD, where the P input cell and the N feedback cell bend apart, is the figure the
model carries.

Long records
------------

``make model-sweeps`` runs the model bench at tt, ss_cold and ff_hot (``signoff sim
signoff/diverserailfilter.toml model --corner tt,ss_cold,ff_hot --samples 0``), with sqn, sqp
and cmbias simulated as extracted from their layout and outcopy, cmfb and tgate as
schematics. It then runs ``benches/model_sweeps.py`` on the three run folders, which writes
the records below, the trim table of the datasheet and build/model_sweeps/thd.csv. Every figure in this section comes from the model fitted to those
runs of the extracted core, not from a transistor transient. A corner whose bench or fit fails
is listed at the end of the records with its reason.

.. include:: model_records.rst

.. image:: model_thd_vs_amplitude.png

The plot is drawn by ``scripts/plots.py --model-thd build/model_sweeps/thd.csv`` (solid:
differential, dashed: single-ended, grey: the -40 dB of the THD rows).

The model bench's own figures in the same run are below (the transistor cutoff is the whole
filter's AC run at the corner, the rest is the model's).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - fc_transistor_khz
     - 270.0
     - 241.2
     - 301.0
   * - fc_model_khz
     - 272.1
     - 243.2
     - 303.2
   * - fc_error_pct
     - 0.77
     - 0.84
     - 0.72
   * - model_gain_dev_db (code 32)
     - 0.63
     - 1.10
     - 3.24
   * - model_trim_code
     - 19
     - 9
     - 29
   * - model_gain_dev_trimmed_db
     - 0.33
     - 0.45
     - 3.41
   * - model_noise_uvrms
     - 265.7
     - 269.2
     - 274.2
   * - model_thd_low_db (400 mVpp)
     - -42.7
     - -48.1
     - -39.9

No corner failed, and every fit passed its hysteresis and misfit limits. Two points at tt and
two at ss_cold have no THD (800 mVpp at 0.3 V, both drives), where gm_fb's fitted curve can't
balance gm_in's current. The THD rows' -40 dB is missed in these records at 0.3 V from 400 mVpp
at ff_hot (the thd bench's transistor figure there is -40.5 dB at 400 mVpp), at VDD/2 from 500
mVpp at ss_cold (-40.1 dB already at 300 mVpp), where mid-rail (0.855 V) lies near the
handover, and single-ended at VDD/2 from 400 mVpp at ff_hot and from 550 mVpp at tt, where the
signal carries the common mode into the handover. The columns at VDD - 0.3 V, and the dynamic ranges taken from them, are not THD
figures of the filter: there gm_in and gm_fb are both N cells, whose curves cancel in the
quasi-static model (see Agreement). The noise is the model's lower bound, so the SNR and
dynamic range are upper bounds by the same margin.

Cost
----

The bench took 102 to 109 s of CPU at tt, 121 s at ss_cold and 82 s at ff_hot. At tt that
was 30 s for the two filter cores, 15 s for the cell AC and noise, 28 s for the common-mode
sweep, 24 s for the curves and 7 s for the whole-filter AC. A DC sweep would have cost a minute
per curve, because every point of gm_r2r falls back to gmin stepping.
