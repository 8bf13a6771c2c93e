Bias amplifier found a wrong operating point at the slow corner
===============================================================

Cause
-----

A 5 uA tail left the PMOS loads without headroom at ss, 1.08 V and 125 C.

Fix
---

A 3.75 uA tail.
