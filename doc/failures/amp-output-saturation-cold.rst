Output NMOS left saturation at the cold corner
==============================================

Cause
-----

At ss and -40 C the output NMOS went into triode and the common-mode loop lost its gain.

Fix
---

The cascode bias is set by a 15 kOhm resistor on a copy of ib, which keeps 0.15 V across the output NMOS.
