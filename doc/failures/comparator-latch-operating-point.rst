Comparator latches metastable at the operating point
====================================================

Cause
-----

With en high at time zero, the operating point leaves the SR latch and the retiming latch at mid-rail with d and db both high, which turns both DAC switches off. The whole macro starts from power-down, where the clock gate holds the comparator, so the wake bench does not meet this state, but a block bench that starts from an operating point does.

Fix
---

A preset of both latches on enb (a 1 um NMOS on q and a 0.3 um NMOS on xq) was found to set a defined state in a scratch copy. It is not installed yet, because it has not been run through loop_delay at every corner.
