Crossings of the ranges
=======================

Each block's shortest bench was run once outside CI at four crossings of the specification's ranges that the locked corners do not cover: fast transistors and hot at low supply, slow transistors and cold with best-case passives, fast transistors and hot with worst-case passives, and slow transistors and hot with best-case passives. The run is ``make crossings`` (benches/crossings.toml, which adds these corners to signoff/alsbiq.toml), on the schematic netlists of the commit that added this page, with one ``signoff sim`` a bench and corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - fast_low (ff, 1.08 V, 125 C, bcs)
     - cold_bcs (ss, 1.08 V, -40 C, bcs)
     - fast_wcs (ff, 1.32 V, 125 C, wcs)
     - slow_bcs (ss, 1.08 V, 125 C, bcs)
   * - amp_ac.ugf_mhz
     - at least 75
     - 101.9
     - 155.2
     - 86.3
     - 97.7
   * - amp_stb.pm_deg
     - at least 45
     - 88.4
     - 60.8
     - 86.4
     - 84.5
   * - cmfb_stb.pm_deg
     - at least 45
     - 111.1
     - 74.0
     - 113.8
     - 109.5
   * - bias_stb.pm_deg
     - at least 45
     - 62.2
     - 50.3
     - 59.5
     - 66.3
   * - bias_start.settle_ns
     - at most 300
     - 287.2
     - 206.5
     - 212.2
     - 311.8, missed
   * - loop_delay.delay_ns
     - at most 4
     - 1.22
     - 1.88
     - 1.03
     - 1.77
   * - loop_delay.spread_ps
     - at most 5
     - 0.57
     - 0.33
     - 0.15
     - 0.22
   * - wake.valid_us at +0.5 FS
     - at most 1
     - 0.626
     - 0.626
     - 0.626
     - 0.626
   * - wake.mean_error_fs at +0.5 FS
     - at most 0.03
     - 0
     - 0
     - 0
     - 0.02

The bias generator misses its 300 ns start-up row at slow transistors, 125 C and best-case passives by 12 ns. The cause was not traced at this crossing. It shares slow transistors at 125 C with the locked slow corner, which settles in 299 ns for the reasons in doc/failures/bias-mismatch-settling.rst. The case is listed in signoff/pending. The wake-up schedule gives the bias 400 ns, so the macro still converts there, as the wake row shows.
