A mismatch sample of the wake-up stops on the time step
========================================================

Cause
-----

The thirty-sample mismatch run of the wake-up at typ (`make mismatch`, on the commit that installs the DAC's noise fix) gave a value for 59 of its 60 runs. Sample 25 at +0.5 FS stopped with "Timestep too small; time = 2.0053e-06, timestep = 6.25e-22". A rerun with every node saved shows the comparator at that clock edge with its two outputs 8 mV apart as they fall, a decision on an almost balanced input, and the time step collapsing as it regenerates. The same run passed with `xtrtol=5` instead of 7, and with reltol 5e-4 instead of 1e-3; with maxord=2 it failed the same way, and it passed when the run began saving at 2.0 us (which changes the largest step ngspice takes). The circuit is not at fault; the step control of the whole-macro decks is.

Fix
---

The whole-macro decks (wake, sine, power, powerdown) set `xtrtol=5`, which bounds the time step a little tighter than ngspice's analog default of 7. A wake run at typ and +0.5 FS gave the same figures with both (valid 0.626 us, mean error 0, common mode at release 0.3332 and 0.3331 V) and took 85.8 against 81.2 s side by side.

That did not hold. The next mismatch run, on the commit that gave the DAC's switch drivers 0.6 um pull-downs, again gave 59 values of 60: sample 20 at +0.5 FS stopped at 0.745 us, again at a decision with the comparator's inputs 3 mV apart, as its SR latch and retiming latch regenerated. On that run (scratch copies of its deck) reltol 5e-4 passed (114 s), 1 fF of wiring on each internal net of the comparator passed (90 s), and itl4=50 failed at the same point. The whole-macro decks now also take reltol 5e-4 instead of 1e-3, which changes no circuit; the first failing sample (25, on the earlier netlist) passed with it as well. The mismatch run and the wake-up at the crossings were run again on it.
