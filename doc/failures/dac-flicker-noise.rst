Input-referred noise ten times the budget
==========================================

Cause
-----

The DAC mirrors its 10 uA reference through 20u/1u PMOS devices. Their flicker noise reaches the virtual grounds through the 6:1 tail mirror, and the .noise estimate (benches/noise.sp) is 293 uV rms in band at typ against a 26 uV budget, with the flicker corner above 100 kHz. The bias generator's pass device is the next largest source.

The noise bench now splits the total by route from ngspice's per-device shares. At typ the reference route (bias, bias amplifier, the DAC's reference devices and tail) gives 282 uV and the additive route 78 uV, of which 71 uV come from the DAC's six constant sources.

Fix
---

Not installed yet, so the rows noise_additive, noise_reference and noise_stretch stay pending with their figures. Two attempts are recorded.

In strong inversion a mirror device's flicker current noise at a fixed current falls with its length alone, so the second attempt lengthened the DAC's reference pair and its six sources from 1 um to 4 um at the same width. The .noise run gave 43.5 uV additive and 176.5 uV reference at typ (41.2 and 173.4 uV at cold), and lengths of 6 um with 20 or 40 um of width gave 37 to 40 uV and 163 to 168 uV. The bias generator alone then gives about 124 uV of the reference route, so the DAC cannot reach the 150 uV budget by itself. The longer devices also lower the ib pin to 0.44 V at cold, which leaves the bias generator's output cascode 32 mV of drain-source voltage, and they put about 5.5 pF on the ib node, which the 10 uA reference slews in about 300 ns. The sizes were returned to 1 um. A fix needs the reference chain at a higher current with long devices and a start-up aid for its gate nodes, and the bias generator's pass device and DAC copy need the same treatment.

The first attempt: a candidate DAC with a resistor-degenerated reference driven by an NMOS follower, degenerated sources and tail, and a small servo that holds the replica drain at the virtual-ground level brought the estimate to 140 uV at typ and 135 uV at cold, with the same loop delay within 10 ps. Its large gate areas delayed its start by about 60 ns and overshot to 85 uA, and the 100-cycle mean error at typ and +0.5 FS rose from 0 to 0.040 FS, over the 0.03 FS row, so the first DAC stays in place. With that candidate the bias generator alone gives about 120 uV, so the bias cell needs the same treatment before the total can approach 25 uV. The 10 uA reference with a 0.2 V degeneration drop gives 30 to 40 uV of thermal noise by itself, so the 15 uV share budgeted for the DAC needs a larger reference current or drop.
