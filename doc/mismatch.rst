Mismatch
========

`make mismatch` runs the wake-up at typ with thirty fixed-seed mismatch samples (ngspice seeds 1 to 30), at -0.5 and +0.5 FS, outside CI, and benches/mismatch_summary.py summarises the row wake_mean_mismatch: the bitstream mean over the 100 cycles after valid, less the DC input, with untrimmed offset and gain. The figures below come from that run on the commit that removes the chain's parking switches (c74a156, `signoff sim signoff/alsbiq.toml wake --corner typ --at vin=-0.5,0.5 --samples 30 -j 4`), with the amplifier, its common-mode feedback and the network simulated through their merged extraction and the other blocks as schematics. All sixty runs gave a value.

.. list-table::
   :header-rows: 1

   * - Input
     - Samples
     - Mean of the mean error
     - Sigma
     - Worst
     - Samples off by 0.02 FS
   * - -0.5 FS
     - 30
     - 0.0007 FS
     - 0.0037 FS
     - 0.02 FS (sample 3)
     - 1
   * - +0.5 FS
     - 30
     - 0.0007 FS
     - 0.0037 FS
     - 0.02 FS (sample 25)
     - 1

The limit is 0.03 FS. A 100-cycle mean moves in steps of 0.02 FS, so each sample reads either its input or one step off it. Every run was valid at 0.626 us, the virtual grounds' common mode at release lay between 0.3332 and 0.3381 V, and its lowest point during the wake-up between -0.1763 and -0.1546 V. The row in signoff/alsbiq.toml runs six of these samples in CI.

The thirty-sample run before the bias amplifier's redesign (the commit that set the whole-macro decks to reltol 5e-4) gave 0.0027 and 0 FS mean, 0.0069 and 0 FS sigma, and 0.02 and 0 FS worst at -0.5 and +0.5 FS.

The earlier thirty-sample run, on the first DAC with the drawn core (reltol 1e-3), gave 0.0053 and 0.0047 FS mean, 0.0090 and 0.0086 FS sigma and 0.02 FS worst at -0.5 and +0.5 FS. Two later runs on the low-noise DAC at reltol 1e-3 each stopped in one sample on ngspice's time step (doc/failures/wake-timestep-too-small.rst) and are not counted.
