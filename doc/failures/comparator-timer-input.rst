Retiming moved 75 ps with the input
===================================

Cause
-----

The replica timer took sp and sn directly, so its delay followed the input difference.

Fix
---

Its gates see only the common mode, through 100 kOhm resistors with 55 fF.
