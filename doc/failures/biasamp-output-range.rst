Bias amplifier could not reach the pass-gate level at the fast corner
=====================================================================

Cause
-----

A five-transistor amplifier's output range stopped short of the pass device's gate voltage at ff, with up to 13 mV of offset.

Fix
---

A folded cascode with self-biased cascode loads.
