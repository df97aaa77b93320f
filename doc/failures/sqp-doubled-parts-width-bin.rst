Doubled sqp parts moved the P quad into another width bin
=========================================================

The attempt that runs sqp's front end at twice the width and current first drew each quad
device as two parts of 1.05 um instead of two of 0.525 um. The kit's pfet_01v8_lvt model takes
its parameters from a bin chosen by width, and 1.05 um falls in another bin than 0.525 um, so
the doubled quad was not twice the old one. The untrimmed G_P/G_N at ff_hot rose from 0.984 to
1.013, the trim search moved from code 34 to 30 (ss_cold from 15 to 11), and gain_flatness at
ff_hot went from 0.528 to 0.553 dB (ac bench, ``signoff sim``, extracted core).

Fix. Every doubled device is drawn as twice as many parts of its old width (four parts of
0.525 um per quad device, two parts for the others). The same benches then gave code 34 and
0.5288 dB at ff_hot and code 15 and 0.4553 dB at ss_cold. The attempt itself was not adopted
("Attempts on missed rows", input_noise_over_cm, attempt 6), which describes it.
