Resized sqn sensors leave the damping copies unmatched
======================================================

outcopy copies gm_fw's N sensors through its own MNP1, MNP2, MNQ1 and MNQ2, whose gates sit on
gm_fw's sn1 and sn2. They must have exactly the sensor's W and L. With sqn's sensors at 3 um by
2 um and outcopy's copies still at 6 um by 1 um, a copy carries 3.5 uA for the sensor's
0.95 uA and has 4.1 times its gm (design-time scratch deck, not kept, tt, schematic). The
damping of the filter grows about fourfold, and the testmode bench at tt on the extracted core
(``signoff sim signoff/diverserailfilter.toml testmode --corner tt --samples 0``) simulated a
cutoff of 52.57 kHz against a prediction of 266.3 kHz (fc_error_pct 406.6 %) with the first
drawn state of the sensors, and 405.5 % (264.1 kHz predicted, 52.25 kHz simulated) with the
second.

Every size of sqn's sensors therefore has to be made in outcopy as well, in the same change,
and outcopy's cascode bias vcpn has to give its copies the same Vsd margin as vcq gives sqn's.
With outcopy's four copies at 3 um by 2 um too (vcpn unchanged), the same bench gave 10.15 %
(264.1 kHz predicted, 293.9 kHz simulated) against 7.0 % with the 6 um by 1 um sensors, so the
resized sensors were not adopted (attempt 4 under test_mode_prediction_mismatch in "Attempts on
missed rows").
