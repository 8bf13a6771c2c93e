Bias start-up overshot or never released
========================================

Cause
-----

The pass-gate kick drove 20 uA while the amplifier had no tail current, and at the cold corner the start node stuck at 0.58 V. A latched start-up was bistable in power-down.

Fix
---

Extra tail current during start-up, release sensed on the feedback node and sharpened by two inverters, a stronger sense device, and an unlatched start-up.
