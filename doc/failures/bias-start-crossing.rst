Bias start-up over 300 ns at slow, hot, best-case passives
==========================================================

Cause
-----

The crossings run put bias_start at 311.8 ns at ss, 1.08 V, 125 C with best-case passives, against 300 ns. The start-up releases while the feedback node is still below the reference, and the bias amplifier's sinks and tail are still weak when it takes over, because they are biased from the generator's own mirror.

Fix
---

Partly made. The later release and the hold device of doc/failures/bias-start-refire.rst bring the locked slow corner to 291.1 ns, but with the blocks themselves as load the crossing still reads 309.8 ns, and ff, 1.32 V, 125 C with worst-case passives reads 303.8 ns (doc/crossings.rst). Both stay listed in signoff/pending. A start input into the bias amplifier that holds its sinks and tail up during start-up is the next candidate.
