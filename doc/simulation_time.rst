Simulation time
===============

This note keeps the history of the whole-macro decks' run times and of CI's wall time; the README keeps only what a user of the benches needs.

Solver settings
---------------

The whole-macro decks run about 270 transistors with the sequencer in co-simulation. ngspice drops trtol to 1 whenever XSPICE devices are present, so the whole-macro decks set `xtrtol` before the transient (7 in the runs of this paragraph, 5 and reltol 5e-4 now, doc/failures/wake-timestep-too-small.rst). At typ, side by side on two cores, the wake runs at -0.5 and +0.5 FS gave the same figures with and without it (valid at 0.626 us, mean error 0, common mode at release 0.3942 V) and took 2.3 against 3.4 min each (`signoff sim signoff/alsbiq.toml wake --corner typ --at vin=0.5,-0.5`, netlists of the first landing). The sine run at typ with it gave 65.65 dB and a peak swing of 0.322 V in 24.5 min, against 65.94 dB and 0.336 V without it in the first landing's CI. The two bitstreams differ bit by bit, and the 0.3 dB lies within the spread of a 2048-point SNDR estimate.

A wake run costs about 0.95 s a clock cycle against the sine's 0.70 s, because the start-up of every bias node forces short time steps. The 4 s a cycle seen in the first landing's CI came from running its 24 wake and mismatch runs at once on 8 cores. With Magic's finger-by-finger extraction of the drawn amplifier (about 750 transistors) the sine run at typ had not finished after 48 minutes, so the models configuration simulates the extraction with each transistor's fingers merged (doc/layout.rst).

Where the time goes
-------------------

Measured on the commit that gives the model three tones, with scratch copies of the decks run through `signoff sim` at typ:

- A wake run at +0.5 FS took 100.5 s (ngspice's `rusage all`): 16104 accepted and 3514 rejected time points, about 111 accepted a clock cycle, and 72170 Newton iterations, of which the device loads took 83.9 s, the factorisations 9.0 s and the solves 2.9 s. The time goes into evaluating the PSP models, not into the matrix.
- The largest step was left at ngspice's default, the print step of 0.5 ns. Raising it to 2 and 5 ns (`tran 0.5n 2.9u 0 2n`) took 93 and 92 s against 101 s, side by side, with the same valid time and mean: the time steps are set by the switching edges, not by that bound.
- Nine wake runs side by side on the 8 cores took 92 to 119 s each, against 101 s alone.
- The sine deck cut to 305 cycles took 237.6 s at reltol 5e-4 (0.78 s a cycle, 118 accepted time points a cycle) and 188.4 s at 1e-3; the whole 2112-cycle sine therefore takes about 27 min alone on these cores. reltol stays at 5e-4 (doc/failures/wake-timestep-too-small.rst).

CI wall time
------------

- First landing: the 24 wake and mismatch runs at once on 8 cores at about 10.7 min each and the 40-minute sine (design review, finding 16).
- Commit b5dae79 (drawn core): 2116 s (35.3 min); sine 29.2 min, loop_delay 2.0 min, wake 1.9 min a run.
- Commit 8a8d279 (loop model and agreement): 5523 s (92 min), 312.5 core-minutes. signoff starts the benches in the order of the locked rows, so the sine started after 18 minutes, beside the four agreement runs (23.9 to 25.4 min each), and took 66.3 min; the faults (7.4 min) ran after it. Its wake runs took about 5.4 min each, three times the 1.7 to 1.9 min measured above side by side on 8 cores, which points to a slower or more loaded machine in that run rather than to the decks.
- Commit e203545 (three model tones, reference density near fs/2): 2789 s (46.5 min), 145.1 core-minutes. The sine started 8 min into CI and took 33.3 min, the four agreement runs 11.0 to 11.9 min, the wake-ups 1.8 to 2.2 min each, and the faults 302 s after the sine.
- Commit 62a8522 (the reference chain in range, saturation and full-scale benches): 3347 s (55.8 min), 189.1 core-minutes in 77 runs. The sine took 40.9 min, the four agreement runs 15.3 to 16.4 min, the wake-ups up to 3.1 min each, and the faults 246 s. For the first 38 min the thirty-sample mismatch run and the crossing wake-ups ran beside CI at the lowest priority.
