Model curves not static on the extracted core
=============================================

The model bench takes gm_in's large-signal curves from a differential ramp of 0.45 V peak to
peak, up and down, and refuses a curve whose rising and falling halves differ by more than 1 %
of its peak current. With sqn, sqp and cmbias extracted, the mid-rail curve differed by 1.65 %
at tt, 2.06 % at ss_cold and 1.85 % at fs with a ramp of 100 us a quarter, and the bench gave
no figure there (clean-clone run of .ci/run). The first cut had stopped the same way at fs
alone, at 1.35 %.

The difference is a lag, not a state of the circuit that depends on its history. The
extraction adds wiring capacitance to the slow nodes of the bias generator, as it does for the
test-mode steps. With the quarter ramp four times longer (400 us) and the time step four times
longer too, so that the run costs the same, the bench passes its own check at tt and gives a
model cutoff of 272.1 kHz against 270.0 kHz for the transistors (0.77 %), in
`signoff sim signoff/diverserailfilter.toml model --corner tt`.
