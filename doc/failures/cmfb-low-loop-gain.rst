Common-mode loop crossed at 240 kHz
===================================

Cause
-----

The first common-mode amplifier was diode-loaded with a loop gain of about 6.

Fix
---

A mirror-loaded error amplifier with a gain near 130. The loop now crosses between 12 and 31 MHz with at least 80 degrees of margin.
