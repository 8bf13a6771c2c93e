DAC tail ratio moves with the drain voltage
===========================================

Cause
-----

Kit NMOS devices at a 0.3 V drain change their current about 2 % per 100 mV even at l = 8 um, and a cascoded tail does not fit under 0.33 V at 125 C.

Fix
---

A long tail whose replica drain is dropped to the tail level by a resistor. The ratio error left was -1.2 % at slow to +0.7 % at fast with the drains at 0.35 V, in scratch runs outside the benches, and the wake bench shows it as a 0.02 FS mean error at slow. A replica held at the virtual-ground level by a small servo is the candidate fix (see the note on DAC flicker noise).
