Amplifier offset 1.1 mV
=======================

Cause
-----

The NMOS loads of the first stage carried the whole pair current and set most of the random offset.

Fix
---

Bleed sinks take 60 % of the pair current. The offset is 0.53 mV one sigma over 24 samples.
