DAC tail ratio moves with the drain voltage
===========================================

Cause
-----

Kit NMOS devices at a 0.3 V drain change their current about 2 % per 100 mV even at l = 8 um, and a cascoded tail does not fit under 0.33 V at 125 C.

Fix
---

A long tail whose replica drain is dropped to the tail level by a resistor. The ratio error left is listed in the datasheet.
