PMOS-input comparator took 9 ns at the cold corner
==================================================

Cause
-----

With the inputs at 0.6 V a PMOS pair has little gate drive at ss and -40 C.

Fix
---

NMOS input pair at l = 0.3 um, whose threshold is lower than that of l = 0.13 um devices at cold.
