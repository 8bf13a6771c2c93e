Clock-to-DAC delay that moves with overdrive at one crossing
============================================================

Cause
-----

The crossings run on the low-noise DAC gave loop_delay_spread 5.71 ps at ss, 1.32 V, -40 C, wcs, against 5 ps (1.67 ps there on the schematic run, 0.58 ps at most at the four corners). Per-edge prints from a scratch copy of the run showed the comparator's output edge 1.7 ps later at 1 mV than at 100 mV of overdrive on every edge, and the xp-side switch gate 1.66 ps later, but the xp current crossing zero 5.7 ps later on every falling edge of that gate. The gate falls through a 0.4 um NMOS in series with the steer switch, weak on purpose so that both switches overlap while the tail changes sides, and the switches run in deep triode with the tail just below the virtual grounds. The xp current therefore crossed zero on the slow tail of that fall, 70 ps after the gate's half-way point, where small differences in the fall's shape moved it.

Fix
---

The two weak pull-down devices of the switch drivers are 0.6 um. The fall is still slower than the rise, so the switches still overlap: the tail node's lowest point at that crossing went from 0.346 to 0.327 V, against virtual grounds near 0.38 V. `signoff sim benches/crossings.toml loop_delay` at the sixteen crossings and the four corners then gave at most 1.81 ps of spread (ss, 1.32 V, -40 C, bcs) and at most 1.94 ns of delay (cold), and the rising and falling edges of the xp current at that crossing differ by 24 ps instead of 50 ps. A 0.8 um device gave 1.56 ps and 9 ps there; it was not run at the other crossings, and 0.6 um keeps the fall further from the rise, so that the switches keep their overlap.
