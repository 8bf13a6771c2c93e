Input-referred noise ten times the budget
=========================================

Cause
-----

The first DAC mirrored its 10 uA reference through 20u/1u PMOS devices. Their flicker noise reached the virtual grounds through the 6:1 tail mirror, and the .noise estimate was 293 uV rms in band at typ against a 26 uV budget, with the corner above 100 kHz.

Fix
---

Long-channel, degenerated reference and source devices in the DAC. The noise_stretch row stays on the pending list with its figure until it is met.
