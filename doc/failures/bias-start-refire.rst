Bias loop that never settles at ss, 1.32 V, -40 C
=================================================

Cause
-----

At ss, 1.32 V, -40 C with worst-case passives the bias loop oscillated near 12 MHz for the whole microsecond of bias_start, with the feedback node between 0.39 and 0.70 V. Its small-signal phase margin there was 44.5 deg, which is stable, so the oscillation was a large-signal one. The start-up's detector (a weak pull-up against an NMOS on the feedback node) releases at a feedback level that sits just below vref at that crossing, because the pull-up is strongest at 1.32 V and the NMOS weakest at ss and -40 C. Every undershoot of the feedback node after the first release fired the start-up again, whose kick overshot the current, and the loop came back down past the release level once more.

The bias benches loaded the outputs with small PMOS diodes and so did not show how slowly the DAC's reference nodes follow. With the real blocks attached bias_start read 326 ns at slow and 383 to 425 ns at the hot crossings.

Fix
---

An NMOS gated by the mirror's gate (xmnh) pulls the detector low whenever the bias current runs, so the start-up can fire only from the zero-current state. The detector's own NMOS is four times weaker, so the first release comes later and nearer the final level, and the hold finishes it where the release level would lie above vref. The bias amplifier's input pair is halved, which moves the feedback-node pole further above the loop crossing (59 deg at the worst crossing against 44.5 deg). Both bias benches now load the generator with the blocks it feeds, powered as during the bias start step.

Attempts that were not kept: a compensation capacitor 6 times larger (60 deg, but 652 ns at slow), a 1.5 times larger amplifier tail (54 deg at the worst crossing, no faster start), and folding sinks of half the length (no longer settled at slow).
