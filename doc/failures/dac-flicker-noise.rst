Input-referred noise ten times the budget
==========================================

Cause
-----

The DAC mirrors its 10 uA reference through 20u/1u PMOS devices. Their flicker noise reaches the virtual grounds through the 6:1 tail mirror, and the .noise estimate (benches/noise.sp) is 293 uV rms in band at typ against a 26 uV budget, with the flicker corner above 100 kHz. The bias generator's pass device is the next largest source.

The noise bench now splits the total by route from ngspice's per-device shares. At typ the reference route (bias, bias amplifier, the DAC's reference devices and tail) gives 282 uV and the additive route 78 uV, of which 71 uV come from the DAC's six constant sources.

Fix
---

Partly made, by the third attempt, which is installed. The first two are described below it.

The third attempt shortens the chain that carries the feedback current and moves the constant sources off it:

- The bias generator's 20 uA copy (two units of its pass device) now sources straight into two tail units in the DAC, so the tail current passes one PMOS copy and one NMOS mirror. Before, it passed the bias generator's NMOS mirror, the DAC's PMOS reference diode and its PMOS replica, and then the NMOS replica (xdac.xmp0 175 uV and xdac.xmp1 171 uV at typ, the two largest sources). The ib_dac pin now carries current into the DAC.
- The six constant sources are 10u/8u without cascodes, at about 0.3 V of overdrive, so their own flicker and thermal noise is low, and they have a gate of their own, from four NMOS copies of the tail unit into four source units as diodes. Noise on that gate moves both sides alike and does not reach the differential input. The diodes' drains sit 0.2 V above their gates (a 20 kohm strip carrying one unit's current), so the NMOS copies keep the tail diode's drain voltage at ss and 125 C, where the source gate falls to 0.2 V. Without it the sources gave 16 % less than the tail at ss, 1.08 V, 125 C, bcs; with it they give 9 % less there and between 3 % less and 4 % more at the other fifteen crossings (operating points of the noise deck). The difference flows through R1 and Rcm and lowers the virtual grounds' common mode by about 17 mV at that crossing.
- That gate carries about 4 pF, and the tail came up before the sources, so the tail pulled the virtual grounds towards avss and dac_start rose to 635 ns at slow. A probe (a tenth of a source unit against a sink of 0.09 of a tail unit) drives a kick device that pulls the gate down while the sources give less than 90 % of their share of the tail, and lets go above it (dac_start 319 ns at slow).

`signoff sim signoff/alsbiq.toml` of all its benches at the four corners, on a working copy with the netlists of the commit that installs it, gave additive 34.9 (cold) to 45.4 uV (slow) and reference 124.4 (cold) to 155.6 uV (slow) against 77.7 and 286.7 uV at typ before; typ is 38.8 and 133.0 uV. Every other row held: dac_start at most 329.1 ns (cold), bias_start at most 283.6 ns (slow, 291.2 before, since the bias generator's output no longer waits for its NMOS mirror), loop_delay at most 1.99 ns, power 1.556 mW at typ, wake valid at 0.626 us with mean errors of at most 0.02 FS at the four corners. The rows stay missed at 125 C. There the reference route is led by the bias amplifier (106 uV at slow, mostly thermal noise of its pair, sinks and loads) and the bias pass device (79 uV, two thirds of it thermal), and the additive route by the amplifier (30 uV) and the network (21 uV), which leave the DAC's sources (26 uV) no room under 40 uV. Doubling the bias amplifier's tail made it worse (198 uV at slow), and doubling it with the two bias resistors halved as well made it 245 uV, with bias_start at 347 ns. The operating point at slow shows why: the pass-device gate sits at 0.434 V, at the bottom of the folded amplifier's output range, where its sinks (0.215 V across them against 0.228 V of saturation voltage), its output cascodes (0.151 against 0.172 V) and its loads (0.174 against 0.294 V) are out of saturation, so its gain is low and the noise of those devices is not divided down; more current only pushes them further out. The next fix is a bias amplifier whose output range covers the pass-device gate at slow with margin, a pass device at a lower transconductance per ampere, and a DAC without constant sources (a steered PMOS tail beside the NMOS one), whose noise would then fall in the reference route.

The second attempt. In strong inversion a mirror device's flicker current noise at a fixed current falls with its length alone, so the second attempt lengthened the DAC's reference pair and its six sources from 1 um to 4 um at the same width. The .noise run gave 43.5 uV additive and 176.5 uV reference at typ (41.2 and 173.4 uV at cold), and lengths of 6 um with 20 or 40 um of width gave 37 to 40 uV and 163 to 168 uV. The bias generator alone then gives about 124 uV of the reference route, so the DAC cannot reach the 150 uV budget by itself. The longer devices also lower the ib pin to 0.44 V at cold, which leaves the bias generator's output cascode 32 mV of drain-source voltage, and they put about 5.5 pF on the ib node, which the 10 uA reference slews in about 300 ns. The sizes were returned to 1 um. A fix needs the reference chain at a higher current with long devices and a start-up aid for its gate nodes, and the bias generator's pass device and DAC copy need the same treatment.

The first attempt: a candidate DAC with a resistor-degenerated reference driven by an NMOS follower, degenerated sources and tail, and a small servo that holds the replica drain at the virtual-ground level brought the estimate to 140 uV at typ and 135 uV at cold, with the same loop delay within 10 ps. Its large gate areas delayed its start by about 60 ns and overshot to 85 uA, and the 100-cycle mean error at typ and +0.5 FS rose from 0 to 0.040 FS, over the 0.03 FS row, so the first DAC stays in place. With that candidate the bias generator alone gives about 120 uV, so the bias cell needs the same treatment before the total can approach 25 uV. The 10 uA reference with a 0.2 V degeneration drop gives 30 to 40 uV of thermal noise by itself, so the 15 uV share budgeted for the DAC needs a larger reference current or drop.
