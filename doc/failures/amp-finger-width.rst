Wide PMOS fingers carried less current
======================================

Cause
-----

Single wide fingers of the PMOS devices in the amplifier carried less current than narrower ones of the same total width in the kit model.

Fix
---

PMOS fingers of 2.5 um.
