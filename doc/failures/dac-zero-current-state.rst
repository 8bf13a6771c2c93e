DAC bias rests at zero current after power-down
===============================================

Cause
-----

In power-down vbpc is pulled to avdd and vbn to avss. When dac_en rose in the whole macro, the PMOS cascodes stayed off because vbpc was high, so the NMOS replica got no current, vbn stayed low and the sink that sets vbpc stayed off. The DAC delivered no current and the loop saturated with dout stuck at 1. The block bench did not show it because it starts from an operating point with en high.

Fix
---

A start-up pulls vbpc down while vbn is low (xsup, xsus, xsuk in the dac cell) and lets go once vbn passes about 0.3 V. The wake bench starts from power-down at every corner and now converts.

The self-biased cascode left the DAC with the noise fix of doc/failures/dac-flicker-noise.rst, so this state no longer exists.
