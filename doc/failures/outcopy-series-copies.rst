Series damping copies gave less than half the sensor's current
==============================================================

To halve the damping with twice the area for matching, each of outcopy's N copies was drawn as
two devices of the size of gm_fw's sensors (6 um by 1 um) in series. The pair carries less
than half of what one sensor-sized device carries at the same gate voltage. The likely cause,
which no separate run checked, is that at L = 1 um the single device gains current from its
drain voltage, while the upper device of the pair sits at a small drain voltage. The damping fell below G/2: the filter
peaked by 0.57 dB at tt (scratch copy of the whole filter's AC deck, extracted core) and
the unloaded cutoff at ff, 0 C, 1.89 V rose to 380.9 kHz, over the 350 kHz limit (cutoff
bench, ``signoff sim``).

Fix. The copies were made half as wide at the sensor's length, which keeps the ratio at one
half. That state of the damping change was not adopted either ("Attempts on missed rows",
input_noise_ss_hot, attempt 5), where its sizes are given.
