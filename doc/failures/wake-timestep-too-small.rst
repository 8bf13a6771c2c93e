A mismatch sample of the wake-up stops on the time step
========================================================

Cause
-----

The thirty-sample mismatch run of the wake-up at typ (`make mismatch`, on the commit that installs the DAC's noise fix) gave a value for 59 of its 60 runs. Sample 25 at +0.5 FS stopped with "Timestep too small; time = 2.0053e-06, timestep = 6.25e-22". A rerun with every node saved shows the comparator at that clock edge with its two outputs 8 mV apart as they fall, a decision on an almost balanced input, and the time step collapsing as it regenerates. The same run passed with `xtrtol=5` instead of 7, and with reltol 5e-4 instead of 1e-3; with maxord=2 it failed the same way, and it passed when the run began saving at 2.0 us (which changes the largest step ngspice takes). The circuit is not at fault; the step control of the whole-macro decks is.

Fix
---

The whole-macro decks (wake, sine, power, powerdown) set `xtrtol=5`, which bounds the time step a little tighter than ngspice's analog default of 7. A wake run at typ and +0.5 FS gave the same figures with both (valid 0.626 us, mean error 0, common mode at release 0.3332 and 0.3331 V) and took 85.8 against 81.2 s side by side.
