Power-down operating point fell back to a transient at cold
===========================================================

Cause
-----

The dac_start deck starts with bias_en low, so its operating point is the power-down state. At ss, 1.08 V, -40 C, gmin stepping, true gmin stepping and source stepping all failed, and ngspice took its transient operating point, so dac_start began from whatever state that left. Nodes between two off devices are defined only by junction and subthreshold leakage, which is femtoamperes at -40 C. The same operating point converged once every node had a 1e14 Ohm shunt (`.options rshunt`), and comparing node voltages at 1e13 and 1e15 Ohm showed the nodes that only leakage defines: in the bias generator its switched supply and ground, the pass device's and copies' cascode sources (x1, x2, x4), the NMOS output cascodes' sources and the kick node; in the bias amplifier its pair source and folding nodes; and, in the drawn amplifier, its common-mode loop and the ELD DAC, internal nodes of their own.

Fix
---

Minimum-size switches park those nodes of the bias generator and the bias amplifier in power-down: the switched supply at avss, the switched ground at avdd, the cascode sources and the output cascodes' sources at avss, the pair source at avdd and the folding nodes at avss. Each parks a node onto the rail that leaves every device on it off, so no park opens a current path. With them the power-down operating point converges at cold without the fallback, with the drawn amplifier's and common-mode loop's own nodes unchanged. Every plain deck's post now reads its ngspice log and fails on a transient operating point or on a failed stepping stage with no later stage completed (``--log run.log``).
