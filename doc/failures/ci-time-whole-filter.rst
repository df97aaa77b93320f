Whole-filter operating points too slow for the ac bench
=======================================================

With the trimmed cmbias (378 devices, most of them 0.42 um by 20 um units) in all three
transconductors and the drawn cells extracted, one operating point of the whole filter from
scratch took about 8 s at tt on an idle machine (scratch decks of the extracted filter, not
kept). Plain Newton iteration never settled it: every
point went through gmin stepping, about 1,160 iterations at 7 ms each. A listing of device
conductances after the operating point (gm_r2r in the integrators' bias, vcm at VDD/2 and vref
at 0.54 V) showed the cause. The P cell of gm_fw and gm_fb carries no current by design, so
every node of sqp there sits on about 1e-10 S, and the idle part of cmbias's P path (the trim
legs' common node, the limiter and the fold) on 1e-9 to 1e-12 S. Even sqn and cmbias alone at
full bias need gmin stepping from scratch, so one operating point per common mode costs several
seconds whatever the P path does.

The ac bench measured its gain with one operating point for each of more than 130 common modes.
Per-point AC analyses passed signoff's 30 minute limit at tt. DC sweeps at +-2.5 mV converged
from point to point only in 5 mV steps, and even there went through gmin stepping at some
points (a 21-point stretch at mid-rail took 40 s in a scratch deck of the extracted filter at
tt, not kept), so the two 361-point sweeps had not
finished after 28 minutes in a clean-clone run of .ci/run.

Fix: the ac bench now measures what the specification asks for, the gain at 10 kHz, in one
transient. The input common mode is held at each point for 30 us of settling and one period of
a 10 mV peak differential tone, then moved in 20 us to the next point. Each time step starts
from the last solution, where every node has its capacitance, so it settles in two or three
Newton iterations. At tt on the extracted core the whole ac run
(``signoff sim signoff/diverserailfilter.toml ac --corner tt``) (search, mid-rail AC and a
122-point transient over 18.6 ms in steps of at most 4 us) took 523 s with other runs sharing
the machine, against more than 30 minutes before; 2 us steps gave the same flatness within
0.001 dB.

Two more things cut the time of every whole-filter run. ngspice's `set skywaterpdk` (the
configurations' spice init) expands the kit's device subcircuits of the whole filter in 3 s
instead of 51 s, with the same operating point to every printed digit, also under mismatch. The
thd bench's transient takes steps of at most 50 ns instead of 20 ns, which gave the same THD
to 0.01 dB at ff_hot in a third of the time. The transient's gain at mid-rail is checked against a 10
kHz AC analysis at the same point (within 0.05 dB).

Still open: the idle P path holds its nodes by leakage only, and an off state in which a device
holds every node of sqp and of the P trim would let operating points converge by Newton
iteration.

Second round
------------

The clean-clone run after the first round took 57 minutes on 8 cores shared with other runs,
393 core-minutes for the filter's configuration. On a machine with two cores that does not fit
the 30 minute aim, so each bench was timed alone at tt (``signoff sim ... --corner tt
--samples 0``, extracted core, other runs sharing the machine) and cut where the figures stay
the same:

.. list-table::
   :header-rows: 1

   * - bench
     - before, s
     - after, s
     - change
     - figures at tt
   * - ac
     - 232
     - 149
     - KLU; the trim search without its corner op and without measuring a code twice
     - the same to every printed digit
   * - thd
     - 171 (with KLU)
     - 109 (before the search change)
     - steps of at most 200 ns instead of 50 ns
     - -43.04 and -56.47 dB against -43.05 and -56.48 dB
   * - testmode
     - 214
     - 108
     - steps of at most 100 ns instead of 10 ns on the DC holds
     - the same (7.003 %)
   * - func
     - 268
     - 176
     - steps of at most 50 ns instead of 10 ns, 20 a period of the 1 MHz tone
     - 0.1255 dB and 22.78 dB against 0.1256 dB and 22.73 dB
   * - loops
     - 172
     - 77
     - steps of at most 5 ns instead of 2 ns
     - 19.36 % against 19.29 % (20 ns steps gave 20.84 %, so they were not taken)
   * - startup
     - 120
     - 61
     - steps of at most 200 ns instead of 50 ns
     - the same
   * - gm
     - 172
     - 121
     - 25 mV steps with 5 mV over the handover instead of 10 mV steps
     - 7.85 % against 4.41 %: the 5 mV steps find a dip that the 10 mV steps stepped over

KLU is ngspice's other linear solver. It solved the ac run's analyses a third faster than
Sparse 1.3 with every printed figure the same, and is set in both configurations. ngspice has no
noise analysis with KLU, so the noise bench and the model's cell deck go back to Sparse 1.3
before their noise analyses.

thd and func then measure over one period of 20 kHz a window instead of two, after the same
50 us of settling: at tt thd gives -43.04 and -56.43 dB against -43.04 and -56.47 dB, and func
0.1257 dB and 22.78 dB against 0.1255 dB and 22.78 dB.

The clean-clone run of .ci/run after these cuts passed in 1,825 s (30 minutes) on 8 cores, with
one other designer's simulations sharing them, against 3,410 s before. The filter's
configuration took 188 core-minutes, summed from its run folders under that load (ac 39 %, thd
14 %, model 12 %, testmode 11 %, func 6 %, gm 5 %, the rest 13 %), against 393 before. Against
the run before, its figures moved by at most 0.05 dB in thd and func, 0.07 % in loops, 0.02 us
in startup and 0.003 dB in gain_flatness (fs), and gm_flatness at tt by its finer steps as
above.

The run after that, which adds four operating points to every ac run (the static points of
the ac bench, "Design notes") and takes the cutoff from 50 points a decade instead of 200,
passed in 1,710 s (29 minutes) with less else on the machine. The last run, with nothing else
on the machine, passed in 1,533 s (26 minutes), of which the filter's rows took 1,185 s and its
planted faults 160 s. That is within the 30 minute aim on 8 cores; on a machine with two cores
the same work would take about three times as long, so the aim is not met there.

Two cuts were tried and not taken. A shorter settling time in the ac bench (15 us and 5 us
moves instead of 30 us and 20 us) moved gain_flatness at tt from 1.0886 to 1.1048 dB, so the
points had not settled. Faster moves alone (5 us, with the 30 us of settling kept) gave
1.1024 dB and took longer, so the worst points near the handover still carry a few hundredths
of a dB from the way the common mode is moved; a longer settling time than 30 us has not been
tried. Reading the trim table in one DC sweep was slower (see "Trim search as
one DC sweep").

Third round
-----------

The bias detectors, the refitted dead zones and the degenerated sensors add devices to every
transconductor, and the clean-clone run of .ci/run took 2,078 s (35 minutes) on 8 cores with
nothing else on the machine, of which the filter's rows took 1,616 s and its planted faults
217 s, against 1,185 s and 160 s before. That is over the 30 minute aim. No cut was tried in
this round. An off state that lets the operating points converge by Newton iteration is
still the first cut to try.

Fourth round
------------

The noise bench now runs one .noise analysis at each of 13 common modes (15 at 1.89 V) after
the trim search. ngspice has no noise analysis with KLU, and each analysis solves the whole
filter's operating point from scratch with Sparse 1.3, in about 40 s at tt. One run took
12 minutes at tt with another run beside it (``signoff sim signoff/diverserailfilter.toml noise
--corner tt``), against about a minute before. The bench runs at the five corners and once
more for input_noise_over_cm_ss_hot, and the planted fault gm_in_bias_half reruns it at every
corner. The clean-clone run of .ci/run took 5,258 s (88 minutes) on 8 cores with nothing else
on the machine, against 2,078 s before. The filter's rows took 3,601 s, of which the last 12
minutes went to the input_noise_over_cm_ss_hot run, started after the other benches, and its
planted faults 1,342 s against 217 s, most of it gm_in_bias_half's noise runs. No cut was
tried. This is nearly three times the 30 minute aim.

Fifth round
-----------

The cutoff bench adds two short runs (ff at 0 C, ss at 70 C), and the row input_noise_ss_hot
reads a figure of the noise run that input_noise_over_cm_ss_hot already makes. The
clean-clone run of .ci/run of the change that centres the cutoff took 5,218 s (87 minutes) on
8 cores with nothing else on the machine: 3,271 s for the filter's rows and 1,641 s for its
planted faults. No cut was tried, and the run is still nearly three times the 30 minute aim.
