Amplifier leaked in power-down
==============================

Cause
-----

Pull-downs to avss bypassed the stack of power-down switches, and the wide output sources charged the network capacitors.

Fix
---

Pull-downs end on the switched source node and the outputs have pull-ups.
