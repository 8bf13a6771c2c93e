Power-down operating point fell back to a transient at cold
===========================================================

Cause
-----

The dac_start deck held the DAC's steering input high from the start, and the ELD DAC of its loads takes its enable from the same input. Its operating point was therefore not the power-down state: the ELD DAC and the DAC's steering were enabled while bias_en was low and no bias current flowed, so their nodes were defined only by leakage, femtoamperes at -40 C. At ss, 1.08 V, -40 C gmin stepping, true gmin stepping and source stepping all failed, and ngspice took its transient operating point, so dac_start began from whatever state that left. The same operating point converged with a 1e14 Ohm shunt at every node (`.options rshunt`), and comparing the node voltages at 1e13 and 1e15 Ohm listed the nodes that only leakage defines: the ELD DAC's tail and gate, the switched grounds and supplies between stacked switches, and internal nodes of the drawn amplifier and common-mode loop.

Minimum-size switches that parked the bias generator's and the bias amplifier's floating nodes made that operating point converge, but they opened leakage paths in power-down: with the pair's source parked at avdd and its drains at avss the bias amplifier's pair conducted, and the supply current at fast, 1.32 V, 125 C rose from 1.27 to 73.1 uA. Parks placed so that every device across them keeps no voltage still left the deck falling back at two of the four cold crossings, and took the power-down current to 1.53 uA against the 1.5 uA budget. They were removed.

Fix
---

The dac_start deck's steering follows bias enable, so it starts from the real power-down state, with the ELD DAC and the DAC's steering disabled as the sequencer holds them. Its operating point then converges at every cold corner and crossing tried, and the power-down current at fast is 1.40 uA. The bias amplifier's only change for power-down is that its level-shift resistor xrg returns to avss, so the parked sink gate draws nothing through it. Every plain deck's post now reads its ngspice log and fails on a transient operating point or on a failed stepping stage with no later stage completed (``--log run.log``).
