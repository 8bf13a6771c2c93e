Noise deck without an operating point at cold
=============================================

Cause
-----

With the drawn amplifier's merged extraction, benches/noise.sp at cold stopped in its operating point: gmin stepping, source stepping and the transient operating point all failed, with nan on the bias nodes. The same deck converged with Magic's finger-by-finger extraction, with the amplifier's schematic, and with the merged extraction when any one of a few transistor groups was left unmerged, so the failure sat on a knife edge of the solver, not in one device. The deck closes a DC loop around the amplifier through a servo (esrv) of gain 100 with a 1 F filter, which keeps the outputs balanced at DC and is open at every frequency of the analysis.

Fix
---

The servo's gain is 1000. With 10 or 1000 the operating point converges and the noise figures agree to 0.01 uV (79.83 and 294.94 uV at cold), and they agree within 0.1 % with the run on Magic's own extraction (79.82 and 294.93 uV). The reason gain 100 failed was not traced.
