Power measure found nothing
===========================

Cause
-----

The power deck used {vdd} inside its .control block, where parameters are not expanded, so the valid measure and the power figure had no value.

Fix
---

The deck compares v(valid) with a half-supply source and takes the supply from v(avdd).
