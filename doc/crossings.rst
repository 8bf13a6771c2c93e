Crossings of the ranges
=======================

Drawn core
----------

Each block's shortest bench except loop_delay was run again at all sixteen combinations of ss and ff transistors, 1.08 and 1.32 V, -40 and 125 C, and worst-case (wcs) and best-case (bcs) passives, on the netlists of the commit that simulates the drawn amplifier, common-mode feedback and network through their merged extraction (doc/layout.rst), outside CI: `signoff sim benches/crossings.toml amp_ac amp_stb cmfb_stb bias_stb bias_start dac_start noise --corner (the sixteen) -j 2`. The bias generator, its amplifier and the DAC are still schematics. loop_delay does not hold the drawn cells and was not run again; the wake-up was not run again on these netlists (listed in signoff/pending as crossings-wake-final), so its figures below the second heading are from the schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - amp_ac.ugf_mhz
     - amp_stb.pm_deg
     - cmfb_stb.pm_deg
     - bias_stb.pm_deg
     - bias_start.settle_ns
     - dac_start.settle_ns
     - noise.additive_uvrms
     - noise.reference_uvrms
   * - Limit
     - at least 75
     - at least 45
     - at least 45
     - at least 45
     - at most 300
     - at most 396
     - at most 40
     - at most 150
   * - ff, 1.08 V, 125 C, bcs
     - 109.5
     - 80.21
     - 105
     - 70.48
     - 266.9
     - 352.5
     - 73.62, missed
     - 269.7, missed
   * - ff, 1.08 V, 125 C, wcs
     - 90.26
     - 78.13
     - 111.5
     - 69.05
     - 257.4
     - 349
     - 79.69, missed
     - 298.7, missed
   * - ff, 1.08 V, -40 C, bcs
     - 169.4
     - 54.46
     - 67.95
     - 61.33
     - 192.1
     - 273.6
     - 71.83, missed
     - 266.4, missed
   * - ff, 1.08 V, -40 C, wcs
     - 136.8
     - 55.18
     - 77.84
     - 59.15
     - 201.3
     - 319.9
     - 77.8, missed
     - 292.8, missed
   * - ff, 1.32 V, 125 C, bcs
     - 113.3
     - 80.5
     - 103
     - 69.89
     - 208.6
     - 224.1
     - 74.71, missed
     - 274.3, missed
   * - ff, 1.32 V, 125 C, wcs
     - 93.18
     - 78.57
     - 109.1
     - 68.5
     - 303.6, missed
     - 365.8
     - 80.61, missed
     - 302.7, missed
   * - ff, 1.32 V, -40 C, bcs
     - 177.7
     - 55.53
     - 76.84
     - 60.32
     - 188.7
     - 236.9
     - 72.99, missed
     - 271.2, missed
   * - ff, 1.32 V, -40 C, wcs
     - 143.5
     - 56.47
     - 86.19
     - 58.08
     - 194.7
     - 192
     - 78.93, missed
     - 297.5, missed
   * - ss, 1.08 V, 125 C, bcs
     - 104.2
     - 75.24
     - 101.7
     - 73.58
     - 310, missed
     - 393.5
     - 73.95, missed
     - 267.9, missed
   * - ss, 1.08 V, 125 C, wcs
     - 85.73
     - 73.13
     - 109.3
     - 70.7
     - 291.2
     - 390.2
     - 80.33, missed
     - 295.5, missed
   * - ss, 1.08 V, -40 C, bcs
     - 157.2
     - 53.16
     - 59.9
     - 63.33
     - 229.9
     - 304
     - 73.83, missed
     - 268.9, missed
   * - ss, 1.08 V, -40 C, wcs
     - 126.7
     - 53.52
     - 70.62
     - 60.85
     - 222.6
     - 351.3
     - 79.83, missed
     - 294.9, missed
   * - ss, 1.32 V, 125 C, bcs
     - 108
     - 75.87
     - 101.9
     - 70.96
     - 225.6
     - 257.2
     - 75.76, missed
     - 274.4, missed
   * - ss, 1.32 V, 125 C, wcs
     - 88.79
     - 73.87
     - 108.5
     - 69.76
     - 295.7
     - 295.7
     - 81.97, missed
     - 301.5, missed
   * - ss, 1.32 V, -40 C, bcs
     - 168.1
     - 54.41
     - 72.69
     - 61.35
     - 196.8
     - 251
     - 76.07, missed
     - 278.2, missed
   * - ss, 1.32 V, -40 C, wcs
     - 135.4
     - 55.04
     - 81.35
     - 59.21
     - 203
     - 305.8
     - 82.27, missed
     - 304.9, missed

The misses are bias_start at ss, 1.08 V, 125 C, bcs (310.0 ns) and ff, 1.32 V, 125 C, wcs (303.6 ns), and the two noise rows everywhere, all listed in signoff/pending. dac_start holds at every crossing, at most 393.5 ns.

Schematic
---------

Each block's shortest bench and the wake-up at -0.5 and +0.5 FS were run once outside CI at all sixteen combinations of ss and ff transistors, 1.08 and 1.32 V, -40 and 125 C, and worst-case (wcs) and best-case (bcs) passives. The run is ``make crossings`` (benches/crossings.toml, which adds these corners to signoff/alsbiq.toml), on the schematic netlists of the commit that added this page, with one ``signoff sim`` for the blocks and one for the wake-up. The amplifier, its common-mode feedback and the network are not drawn yet, so no figure here comes from an extraction. Where the wake-up was run at two inputs, the worse of the two is given.

.. list-table::
   :header-rows: 1

   * - Crossing
     - amp_ac.ugf_mhz
     - amp_stb.pm_deg
     - cmfb_stb.pm_deg
     - bias_stb.pm_deg
     - bias_start.settle_ns
     - dac_start.settle_ns
     - loop_delay.delay_ns
     - loop_delay.spread_ps
     - noise.additive_uvrms
     - noise.reference_uvrms
     - noise.vin_uvrms
     - wake.valid_us, -0.5 and +0.5 FS
     - wake.mean_error_fs, -0.5 and +0.5 FS
   * - Limit
     - at least 75
     - at least 45
     - at least 45
     - at least 45
     - at most 300
     - at most 396
     - at most 4
     - at most 5
     - at most 40
     - at most 150
     - at most 25 (stretch)
     - at most 1
     - at most 0.03
   * - ss, 1.08 V, -40 C, wcs
     - 125
     - 61.5
     - 80.78
     - 60.85
     - 222.3
     - 355.1
     - 1.908
     - 0.38
     - 79.86, missed
     - 294.8, missed
     - 305.4, missed
     - 0.626
     - 0
   * - ss, 1.08 V, -40 C, bcs
     - 155.2
     - 60.76
     - 74.04
     - 63.34
     - 229.6
     - 314.1
     - 1.886
     - 0.34
     - 73.79, missed
     - 268.6, missed
     - 278.6, missed
     - 0.626
     - 0
   * - ss, 1.08 V, 125 C, wcs
     - 80.27
     - 82.21
     - 115.6
     - 70.7
     - 291.1
     - 401.8, missed
     - 1.792
     - 0.18
     - 80.47, missed
     - 295.5, missed
     - 306.2, missed
     - 0.626
     - 0
   * - ss, 1.08 V, 125 C, bcs
     - 97.74
     - 84.47
     - 109.5
     - 73.58
     - 309.8, missed
     - 384.5
     - 1.771
     - 0.26
     - 74.06, missed
     - 267.8, missed
     - 277.8, missed
     - 0.626
     - 0
   * - ss, 1.32 V, -40 C, wcs
     - 132.7
     - 62.77
     - 111
     - 59.21
     - 202.9
     - 325.9
     - 1.461
     - 1.67
     - 82.32, missed
     - 304.9, missed
     - 315.8, missed
     - 0.626
     - 0
   * - ss, 1.32 V, -40 C, bcs
     - 164.9
     - 61.8
     - 93.04
     - 61.35
     - 196.7
     - 264.8
     - 1.436
     - 1.62
     - 76.11, missed
     - 278.2, missed
     - 288.4, missed
     - 0.626
     - 0
   * - ss, 1.32 V, 125 C, wcs
     - 83.06
     - 82.81
     - 113.1
     - 69.76
     - 295.7
     - 300.7
     - 1.403
     - 0.35
     - 82.11, missed
     - 301.5, missed
     - 312.5, missed
     - 0.626
     - 0
   * - ss, 1.32 V, 125 C, bcs
     - 101.2
     - 84.95
     - 107.9
     - 70.96
     - 225.7
     - 257.6
     - 1.354
     - 1.06
     - 75.87, missed
     - 274.3, missed
     - 284.6, missed
     - 0.626
     - 0
   * - ff, 1.08 V, -40 C, wcs
     - 132.7
     - 62.45
     - 87.69
     - 59.15
     - 201.1
     - 324.8
     - 1.122
     - 0.07
     - 77.85, missed
     - 292.8, missed
     - 302.9, missed
     - 0.626
     - 0
   * - ff, 1.08 V, -40 C, bcs
     - 164.6
     - 61.43
     - 81.05
     - 61.33
     - 192.3
     - 280.4
     - 1.081
     - 0.6
     - 71.88, missed
     - 266.3, missed
     - 275.9, missed
     - 0.626
     - 0
   * - ff, 1.08 V, 125 C, wcs
     - 83.7
     - 86.08
     - 116.5
     - 69.05
     - 257.8
     - 330.5
     - 1.261
     - 0.14
     - 79.81, missed
     - 298.7, missed
     - 309.1, missed
     - 0.626
     - 0.02
   * - ff, 1.08 V, 125 C, bcs
     - 101.9
     - 88.34
     - 111.1
     - 70.48
     - 267.3
     - 359.8
     - 1.224
     - 0.53
     - 73.73, missed
     - 269.7, missed
     - 279.6, missed
     - 0.626
     - 0.02
   * - ff, 1.32 V, -40 C, wcs
     - 138.7
     - 63.59
     - 112.2
     - 58.08
     - 194.6
     - 203.2
     - 0.8702
     - 0.699
     - 78.98, missed
     - 297.5, missed
     - 307.8, missed
     - 0.626
     - 0.02
   * - ff, 1.32 V, -40 C, bcs
     - 172.1
     - 62.37
     - 109.4
     - 60.32
     - 188.7
     - 235.5
     - 0.8573
     - 0.577
     - 73.03, missed
     - 271.2, missed
     - 280.8, missed
     - 0.626
     - 0
   * - ff, 1.32 V, 125 C, wcs
     - 86.37
     - 86.36
     - 113.8
     - 68.5
     - 303.8, missed
     - 351.3
     - 1.028
     - 0.14
     - 80.72, missed
     - 302.6, missed
     - 313.2, missed
     - 0.626
     - 0.02
   * - ff, 1.32 V, 125 C, bcs
     - 105.4
     - 88.46
     - 109.1
     - 69.89
     - 208.7
     - 212.6
     - 1.008
     - 0.24
     - 74.81, missed
     - 274.2, missed
     - 284.3, missed
     - 0.626
     - 0.02

The bias generator misses its 300 ns row at ss, 1.08 V, 125 C with best-case passives (309.8 ns) and at ff, 1.32 V, 125 C with worst-case passives (303.8 ns). The DAC's tail reaches 1 % in 401.8 ns at the locked slow corner against the 396 ns that keep 10 % margin to release, and within it at every crossing. The wake-up still converts at every crossing, with a mean error of at most 0.02 FS. The two noise routes miss their budgets everywhere (doc/failures/dac-flicker-noise.rst). Each miss stands in signoff/pending with its figure.
