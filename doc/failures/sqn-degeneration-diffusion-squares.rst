Schematic diffusion squares left outcopy's damping copies short
===============================================================

The testmode bench runs sqn from its extraction and outcopy from its schematic. Every device in
our schematics carries nrd and nrs of 0.29 / W, while the extraction writes none, so the kit
takes its default of 0.14 / W. For a wide sensor this does not matter. For a 1 um wide triode
pfet it does, because the kit's pfet_01v8 puts a sheet resistance of 361 / W + 1489 ohm (about
1850 ohm at W = 1 um) on those squares. Each of outcopy's degeneration pfets then had about
550 ohm more than its counterpart in sqn, 2.6 % of its 21 kohm, and gm_fw's damping copies
carried about 0.6 % less signal current than its own sensors. That raises Q, and at Q = 0.707
the cutoff moves one for one with Q.

On the schematic both cells carried the same squares, which is why the degeneration cost only
0.08 point there and 2.6 points on the extracted core (see "Degenerated sensors move the
extracted cutoff from its prediction"). With the follower current at a twenty-first of I_N and
MK1 and MK2 at 6 um, ``signoff sim signoff/diverserailfilter.toml testmode --corner tt
--samples 0`` on the extracted core gave 9.418 % with the old squares and 8.345 % with the
fix (255.0 kHz predicted, 281.5 kHz and 278.2 kHz simulated).

The ten degeneration pfets in sqn and outcopy now carry nrd and nrs of 0.14 / W, the value the
extraction gives the drawn ones, so outcopy's copies match sqn's sensors on the extracted core.
A device whose series resistance is part of its function needs the drawn value in the
schematic, and this is the only such device in our cells today.
