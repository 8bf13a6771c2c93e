Long transistor sine
====================

`make sine-long` runs the whole macro on transistors at slow (ss, 1.08 V, 125 C, worst-case passives), with the drawn core's merged extraction, on a 4096-cycle record (benches/sine_long.sp in benches/long.toml): a -6 dBFS tone at 97.66 kHz (0.15 V on each input, bin 8 of 4096), 64 cycles skipped from the start of the transient, which holds the wake-up, and the 500 kHz band, as the 2048-cycle sine bench but with 40 bins in band instead of 20. The run below was made with `signoff sim benches/long.toml sine_long model --corner slow -j 2` on the netlists of the commit that gives the model three tones (the circuits are those of the landed design); it took 3350 s (56 min) on one core, part of the time beside other simulations.

Result
------

- Transistors: sndr_db = 63.52, swing_peak_v = 0.2543 V.
- The noiseless loop model on the block parameters of slow from the same commit's model run (doc/crossings.rst), the same record, tone and skip: 67.03 dB as the model bench prints it (sine_long_record_noiseless_db, 0.501 FS, the record starting at t = 0). The same model gave 61.3 to 67.6 dB over six variants of that record, the amplitude 0.500, 0.501 or 0.505 FS and the tone's phase at the record start as the bench has it or as the transistor deck has it (a scratch script on the same parameter file): a 4096-cycle estimate of one tone still moves by several decibels with a change of 1 % in amplitude or with the phase.
- In the transistor spectrum the third harmonic lies at -74.1 dB against the tone and in the model's at -80.4 dB (amplitude 0.500 FS, record starting at t = 0): the transistors carry distortion that the linear model leaves out, 10 dB under their total noise and distortion. Their noise in band is higher than the model's in every part of the band, by about 5 dB from 24 to 240 kHz, 0.5 dB from 240 to 370 kHz and 1.8 dB from 370 to 500 kHz, where the shaped quantization noise dominates the total.

The datasheet's transistor figure is this run's 63.52 dB at slow; it lies inside the noiseless model's spread on the same record and above the specification's 62 dB, which the model's three tones carry at every corner (the worst tone at slow is 64.38 dB with noise and jitter). The transistor run has no device noise, since ngspice's transient has none.
