Attempts on missed rows
=======================

This note keeps every recorded attempt on a row of the specification that is still missed,
with the figure at each corner that was run and the run that gave it. A row stays in
``signoff/pending`` with its best figure until it is met. None of these rows has yet been
shown out of reach.

gain_flatness
-------------

The limit is 0.5 dB from the mid-rail gain over the whole input common-mode range. Every run
below is the ac bench (schematic); "not run" means the attempt was not run at that corner.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - 0
     - first cut (sign-off run of the first cut)
     - 0.38 dB
     - 6.69 dB
     - 1.61 dB
     - 0.54 dB
     - 0.63 dB
   * - 1 to 4
     - bias generator: vref_in midway between the edge replicas, steeper ramps, mended P
       output copy, trim at code 32, refits of the dead zones and lift, first-cut sqn and sqp
       ("Bias generator", section Gain flatness)
     - 0.362 dB (try 3)
     - 0.358 to 0.470 dB
     - 1.665 dB (try 4)
     - not run
     - not run
   * - 5
     - this round's sqn and sqp (own cascode bias, raised sensors), the bias generator of try 4,
       the trim search inside the bench (codes 17 to 33, none saturated)
     - not measured (the run passed the 30 minute limit)
     - 0.59 dB
     - 3.91 dB
     - 0.35 dB
     - 1.97 dB
   * - 5, extracted
     - the cells of attempt 5 drawn and extracted in all three transconductors; the gain is now
       measured at 10 kHz in one transient after the search (codes 9 to 30, none saturated);
       clean-clone run of .ci/run
     - 1.09 dB
     - 1.02 dB
     - 4.20 dB
     - 0.62 dB
     - 2.13 dB

Analysis so far. At tt and sf the row is met or close, and at ss_cold the handover in the
gap works (the N share at VDD/2 is 100 %). At ff_hot and fs the gain falls by up to 3.9 dB
over 20 to 40 mV just under vref_in and then jumps back. gm_r2r alone shows the same thing as
a fall of gm to what the P cell alone gives, while cmbias's outputs are smooth there, so the
N cell gives no gm at a bias of a few tens of nA and then snaps on. With this round's sqn the
notch is deeper than with the first cut's. The next attempt is on sqn's behaviour at low bias
(its off-state clamp and the start of its loops), then a refit of cmbias's lift and dead zones
to the new cells.

With the core extracted the row is missed at every corner. At tt the curve is flat to within
0.06 dB away from the handover and drops to -1.09 dB in a 20 mV wide notch at 0.69 V, 60 mV
under vref_in, followed by a bump of +0.21 dB at 0.80 V. The notch is deeper at ff_hot and fs,
where the trim search sets codes 30, and shallower at sf and ss_cold, where it sets 9 to 13.
Operating points with an AC analysis at single common modes at tt show that the transient's
worst point (0.693 V) lags the static curve, which is back at -0.34 dB there, while the static
notch reaches -0.94 dB at 0.690 V ("Design notes", section on the ac bench). The row misses at
tt either way. Since then the bench measures its four worst points again statically, which
gives 0.77 dB at tt (transient alone 1.09 dB), in ``signoff sim signoff/diverserailfilter.toml
ac --corner tt``.

gain_flatness_mismatch
----------------------

It cannot hold while the corners miss. The first cut gave 0.79 dB, worst of 10 samples, and
the extracted core gives 0.65 to 1.58 dB over its 10 samples at tt (clean-clone run of
.ci/run).

thd_low_cm_mismatch
-------------------

Met by the first cut of this round's cells on the schematic (-42.54 dB worst of 5). With the
core extracted, one of the 5 samples at tt gives -37.49 dB and the others -40.88 dB to
-42.08 dB (clean-clone run of .ci/run). No attempt has been made on the extracted core yet;
resizing sqn's sensors and copies for gain, which test_mode_prediction_mismatch also needs, is
the next one.

test_mode_prediction_mismatch
-----------------------------

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - tt nominal
     - worst of 5 samples at tt
   * - 0
     - first cut
     - 5.5 %
     - 10.83 %
   * - 1
     - sqn's sensors and copies 12 um by 2 um (for the rail ends)
     - 12.3 %
     - not run
   * - 2
     - sensors and copies 6 um by 1 um
     - 9.5 %
     - not run
   * - 3
     - as 2, with outcopy's MCPN back at 0.42 um
     - 6.04 %
     - 11.18 %
   * - 3, extracted
     - the same cells drawn and extracted (clean-clone run of .ci/run)
     - 7.0 %
     - 12.69 %

The delvto sensitivity of gm_r2r ("Square-law cells", section Mismatch) puts 4.2 % of the
4.4 % sigma of G per transconductor in sqn's sensors and their copies. The error of the
prediction goes as G_in / sqrt(G_fw G_fb), so the fix is to give the sensors and copies gain
rather than area, which has not been tried yet.
