Degenerated sensors move the extracted cutoff from its prediction
=================================================================

The second drawn state of attempt 5 (triode-pfet degeneration in sqn and outcopy, twice the
follower current, MK1 and MK2 6 um wide) signs the core off, but on the extracted core the
testmode bench (``signoff sim signoff/diverserailfilter.toml testmode --corner tt --samples 0``)
predicted 255.1 kHz and simulated 280.4 kHz, an error of 9.029 % against the limit of 8 % and
7.0 % with main's cells. test_mode_prediction is met today, so the attempt was not adopted.

.. list-table:: testmode at tt, fc_error_pct
   :header-rows: 1

   * - cells
     - schematic
     - extracted
   * - main's
     - 5.857 %
     - 7.0 %
   * - degenerated, first state
     - 5.935 %
     - not run (core_loop_stability missed)
   * - degenerated, second state
     - 6.431 %
     - 9.029 %

The schematic runs use a copy of signoff/diverserailfilter.toml without the ``[[cell]]``
layout keys. The degeneration alone costs 0.08 point on the schematic and the larger follower
current half a point more, because it raises G in test mode (13.52 uS against 13.39 uS) less
than it raises the simulated cutoff (278.6 kHz against 274.5 kHz). Drawn, the second state
loses another 2.6 points, where main's cells lose 1.1. We did not find where. The loop fix
that the extracted cell needs and the prediction pull against each other, so the next
attempt should keep the follower current at a twenty-first of I_N and stabilize the loop in
another way, or find the part of the drawn cell that moves the cutoff, before degenerating
the sensors again.

Most of the 2.6 points came from the netlists, not from the drawn cell. outcopy runs from its
schematic, where the degeneration pfets carried nrd and nrs of 0.29 / W, while the
extraction of sqn gives the kit's 0.14 / W, so outcopy's damping copies had more degeneration
than gm_fw's sensors (see "Schematic diffusion squares left outcopy's damping copies
short"). With the squares matched, two twenty-firsts of I_N in the followers and MK1 and
MK2 back at 4 um, the same bench gives 6.933 % on main's present cells, against 7.06 % without
the degeneration (attempt 6 under test_mode_prediction_mismatch in "Attempts on missed rows").
