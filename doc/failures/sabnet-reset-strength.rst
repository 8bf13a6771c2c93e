Reset left 0.4 V across the outputs
===================================

Cause
-----

The reset transmission gates were too weak against the running amplifier.

Fix
---

Wider gates. 24 to 45 mV remain with the DAC fully steered and nothing else holding the outputs.
