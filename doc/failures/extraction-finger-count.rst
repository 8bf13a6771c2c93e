Whole-macro runs too slow on the drawn amplifier
================================================

Cause
-----

Magic writes every finger of a multi-finger PCell as its own transistor, so the extracted amplifier held about 750 transistors against 45 in its schematic. The sine run at typ on that netlist had not finished after 48 minutes (the schematic needed about 25), which would have run past the bench's limit in CI.

Fix
---

`make extract` merges the parallel fingers of each transistor (benches/merge_fingers.py, tested in tests/test_merge_fingers.py) and keeps every wiring capacitor, and signoff/alsbiq.toml simulates that netlist. The sine run then took 46.5 min outside CI and 43.9 min in CI. The merged and per-finger netlists differ by a few percent in bandwidth (doc/layout.rst). The sine bench's limit is 90 min.

That left CI at 55.4 min against the 45 min budget, bound by the sine run. About half of the extraction's capacitors couple two signal nets by less than 0.5 fF (26 fF in all in the amplifier), and each adds entries and fill-in to the circuit matrix. A 1.5 us whole-macro transient at typ took 84 s with them and 44 s with each one replaced by its value to avss at both of its nets, with the same number of time points; grounding every coupling capacitor under 1 fF gave 41 s and all of them 41 s, and ngspice's KLU solver on the full netlist 53 s. The merge step now grounds those under 0.5 fF (tested), which keeps each net's total capacitance. amp_ac at slow reads 85.725 MHz with and without it. The sine run at typ then took 26.8 min with eight other runs beside it and gave 60.70 dB, against 62.62 dB on the ungrounded netlist (CI of the commit that recorded the drawn core's figures). The band holds only 20 bins of the 2048-cycle spectrum, so the in-band error moves with any change of the bitstream: the ungrounded netlist of that CI run, run again with ngspice's KLU solver, which changes only the arithmetic, gave 66.51 dB (scratch run outside the benches, same deck otherwise). The 1.9 dB between the grounded and ungrounded netlists lies inside that 3.9 dB spread, so the grounding is kept.
