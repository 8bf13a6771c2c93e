Comparator held its previous decision at 1 mV
=============================================

Cause
-----

The clock edge kicked the inputs by about 34 mV, and the kick met different capacitance on sp and sn depending on which side the ELD switch had selected.

Fix
---

4.8 fF neutralising capacitors from the gated clock to sp and sn, and smaller ELD switches.
