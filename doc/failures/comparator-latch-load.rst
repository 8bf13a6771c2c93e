SR latch gave hysteresis
========================

Cause
-----

The NAND latch loaded the StrongARM outputs differently in each state.

Fix
---

Inverters between the StrongARM outputs and a NOR latch.
