Bias start-up over 300 ns at slow, hot, best-case passives
==========================================================

Cause
-----

The crossings run put bias_start at 311.8 ns at ss, 1.08 V, 125 C with best-case passives, against 300 ns. The start-up releases while the feedback node is still below the reference, and the bias amplifier's sinks and tail are still weak when it takes over, because they are biased from the generator's own mirror.

Fix
---

Partly made. The later release and the hold device of doc/failures/bias-start-refire.rst bring the locked slow corner to 291.1 ns, but with the blocks themselves as load the crossing still reads 309.8 ns, and ff, 1.32 V, 125 C with worst-case passives reads 303.8 ns (doc/crossings.rst). Both stay listed in signoff/pending. A start input into the bias amplifier that holds its sinks and tail up during start-up is the next candidate.

Two more attempts were run on the netlists with the drawn core (`signoff sim benches/crossings.toml bias_start` at ss, 1.08 V, 125 C, bcs; ff, 1.32 V, 125 C, wcs; slow; ss, 1.32 V, -40 C, wcs; typ; cold; fast), against 309.0, 303.9, 290.7, 203.8, 235.0, 228.5 and 208.8 ns as drawn. The waveform at the first crossing shows why the start is slow: the kick takes the pass-device gate 11 mV past its final level by the release, the current overshoots to 12.4 uA at 250 ns, and the loop brings it back to within 1 % only after 300 ns. A kick device of 1.2 um instead of 1.6 um gave 312.1, 227.3, 281.4, 197.5, 223.9, 276.5 and 225.7 ns, and a detector twice as strong (xmnw 1 um), which releases earlier, gave 329.6, 218.0, 320.9, 211.6, 236.7, 226.8 and 223.6 ns. Neither holds the first crossing, so neither was kept.

The DAC's noise fix (doc/failures/dac-flicker-noise.rst) took the bias generator's NMOS mirror out of ib_dac, the output that bias_start times: ib_dac is now a PMOS copy of the pass device, which follows the gate directly. bias_start then read 283.6 ns at slow and at most 289.3 ns at the sixteen crossings (ss, 1.08 V, 125 C, bcs), so both crossing misses are gone (doc/crossings.rst). The margin at slow is 5.5 %, still short of 10 %. The waveform at slow (a scratch copy of the bench with more nodes saved) shows where the rest of the time goes: the start-up lets go 60 ns after enable, the feedback node then dips to 0.31 V, the current overshoots by 10 % at 165 ns, and the loop takes it back to within 1 % at 285 ns.
