Bias settled in 347 ns at the slow corner after the mismatch fix
================================================================

Cause
-----

Enlarging the mirrors for 0.4 % of random ib_dac error put about ten times the capacitance on the mirror gates and on the cascode replica node, which 2.5 uA charges.

Fix
---

A separate ib_dac chain, a stronger start-up kick with a precharge of the new diode, and the output cascodes at l = 1 um. Settling is 299 ns at slow against 300 ns, with no margin.
