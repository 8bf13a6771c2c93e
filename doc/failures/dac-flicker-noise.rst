Input-referred noise ten times the budget
==========================================

Cause
-----

The DAC mirrors its 10 uA reference through 20u/1u PMOS devices. Their flicker noise reaches the virtual grounds through the 6:1 tail mirror, and the .noise estimate (benches/noise.sp) is 293 uV rms in band at typ against a 26 uV budget, with the flicker corner above 100 kHz. The bias generator's pass device is the next largest source.

Fix
---

Not installed yet, so the noise_stretch row stays pending with its figure. A candidate DAC with a resistor-degenerated reference driven by an NMOS follower, degenerated sources and tail, and a small servo that holds the replica drain at the virtual-ground level brought the estimate to 140 uV at typ and 135 uV at cold, with the same loop delay within 10 ps. Its large gate areas delayed its start by about 60 ns and overshot to 85 uA, and the 100-cycle mean error at typ and +0.5 FS rose from 0 to 0.040 FS, over the 0.03 FS row, so the first DAC stays in place. With that candidate the bias generator alone gives about 120 uV, so the bias cell needs the same treatment before the total can approach 25 uV. The 10 uA reference with a 0.2 V degeneration drop gives 30 to 40 uV of thermal noise by itself, so the 15 uV share budgeted for the DAC needs a larger reference current or drop.
