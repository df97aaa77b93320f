Full-bias currents of the generator spread by 5 % over mismatch
===============================================================

The review bench at tt with the sign-off's six fixed-seed mismatch samples (schematic, run
``build/signoff/review_mc``) put the full N output (cmbias_n_at_vdd_ua, nominal 0.80 uA) between
0.652 uA and 0.756 uA and the full P output between 1.538 uA and 1.654 uA. Every transconductor
has its own generator, so the passband gain moved by up to 1 dB between samples.

A delvto sensitivity run at tt (each device moved by its own Pelgrom sigma, scratch deck
``sens_orig.sp``) gives 8.7 % sigma for the N output and 4.5 % for the P output. Most of the N
spread came from two single units of W 1 um and L 4 um in the pbias branch: the NMOS copy from
the ib diode (5.2 %) and the PMOS bias diode (5.0 %), then the N output diode (3.3 %). At about
0.1 uA these devices sit near weak inversion, where the current moves by about 3 % per mV of
threshold. The six samples all sat low because the NMOS copy drew between +0.6 and +3.0 sigma
in five of them. The linear sum of the sensitivities reproduces every sample to within 1 %, so
there is no shift of the mean in the kit's mismatch model, and 40 other seeds average within
1.5 % of nominal.

The fix gives the current-defining devices more area and more gate drive at the same currents:
L 16 um and W 2 um for the ib, pbias, limiter and sense units (about 0.65 of the old gm/I), the
NMOS copy and the PMOS diode as nine units each in three strings of three, and output mirrors
made of W 1 um, L 20 um units (N: 14 on 8) and W 0.5 um, L 20 um units (P: 13 on 3). The series
strings carry about 11 % less than one unit because of the body effect, which the width of the
PMOS diode trims back. The same sensitivity run now gives 1.50 % for the N output and 1.37 % for
the P output.

With the same six samples (review bench, tt, schematic, run ``build/signoff/mm_review`` and
its replica for the samples that run did not finish) the full N output now lies between
0.778 uA and 0.803 uA (sigma 1.3 %) and the full P output between 1.511 uA and 1.572 uA. The ac
bench over its ten mismatch samples (run ``build/signoff/mm_ac``) gives 0.40 dB to 0.87 dB of
gain_flatness_mismatch, against 0.34 dB to 1.27 dB before, so the generator is no longer the
main term. The two samples still over 0.5 dB show a step between the P-only and the N-only
ranges.

