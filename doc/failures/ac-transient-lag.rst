ac bench read a lagging point as the notch
==========================================

The ac bench measures the gain at 10 kHz over the input common mode in one transient, with 30 us
of settling after each 20 us move. At tt on the extracted core it gave gain_flatness 1.09 dB,
all of it from one point, 0.693 V, just above the bottom of the handover notch. Longer settling
moved that point alone: 0.99 dB with 120 us, while every point away from the notch's edges
stayed within 0.0001 dB. An operating point with a 10 kHz AC analysis at 0.693 V gives
-0.34 dB against mid-rail, and the static notch reaches -0.94 dB at 0.690 V. Where the gain
changes fastest with the common mode the bias follows slowly, so the transient still shows the
gain of a lower common mode (scratch decks built from the bench's own run at tt, not kept;
"Design notes" has the table).

Fix: after the transient the bench ranks its windows on the transient resampled every 4 us and
measures the four that deviate most again by an operating point and an AC analysis; the post
script counts those with their static gain against the mid-rail AC gain and also prints the
transient's own figure. At tt gain_flatness is now 0.77 dB (``signoff sim
signoff/diverserailfilter.toml ac --corner tt``). Points next to a confirmed one keep their
transient gain, which can sit up to about 0.03 dB short of the static gain at the notch's
falling edge.
