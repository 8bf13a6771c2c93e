Bias start-up over 300 ns at slow, hot, best-case passives
==========================================================

Cause
-----

The crossings run (doc/crossings.rst) put bias_start at 311.8 ns at ss, 1.08 V, 125 C with best-case passives, against 300 ns. The locked slow corner, with worst-case passives, gives 299.2 ns. The start-up releases while the feedback node is still below the reference, and the bias amplifier's sinks and tail are still weak when it takes over.

Fix
---

Not made yet. The case is listed in signoff/pending. A start input into the bias amplifier that holds its sinks and tail up during start-up, or a release detector that compares the feedback node with vref, are the candidates.
