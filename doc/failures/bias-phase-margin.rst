Bias loop margin of 40 to 55 degrees
====================================

Cause
-----

The feedback-node pole and the load-mirror pole sat close to the crossing.

Fix
---

A series RC at the amplifier output adds a zero. The margin is 47 to 63 degrees.
