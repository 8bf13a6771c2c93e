Loop model that stalls where the delay moves with overdrive
===========================================================

Cause
-----

At ss, 1.32 V, -40 C with worst-case passives the block simulations gave a clock-to-DAC delay of 1.171 ns at 1 mV of overdrive and 1.094 ns at 10 and 100 mV, so the switching instant moved by 77 ps from cycle to cycle. The model propagated each period with the matrix exponential of the delay at 1 mV and corrected the shift by a Taylor series of the same system. The amplifier's fitted response has a pole near 1.7 GHz, so the series needed thousands of short steps a cycle. 200 cycles took 170 s, and the model bench at that crossing did not finish within its 20 minutes. At the four corners the delay moves by under 1.5 ps and the bench took seconds, so nothing showed there.

Fix
---

Each segment of a period is propagated by scipy's expm of the augmented system over that segment, computed once for every segment length met in a run, with the lengths rounded to 1 fs. The crossing now runs 2000 cycles in 0.17 s, and the figures at typ are unchanged (64.80 dB with noise, 66.36 dB without).

The 77 ps step itself was a slip of the delay measurement, not of the circuit. The DAC current's charge injection reaches half way to the new level about 150 ps before the switch on some falling decisions, and the first crossing was taken. With the last crossing the delay deck gives 1.1708, 1.1714 and 1.1724 ns at 1, 10 and 100 mV at that crossing (doc/block_parameters.rst, Simulations).
