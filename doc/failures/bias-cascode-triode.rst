Bias mirror error of 0.5 to 0.9 % at the fast corner
====================================================

Cause
-----

The self-biased NMOS cascode of the diode side fell into triode at ff and 125 C, where the threshold is low.

Fix
---

Replica-biased cascodes with finger widths equal to the main devices, since the narrow-width effect skewed the replica.
