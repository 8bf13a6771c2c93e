Amplifier DC gain stopped at 49 dB
==================================

Cause
-----

The intrinsic gain of the short NMOS devices is about 30, which capped the two-stage gain.

Fix
---

Cascoded output NMOS and 40 kOhm first-stage load resistors.
