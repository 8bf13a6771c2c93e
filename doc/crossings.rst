Crossings of the ranges
=======================

Reference chain in range
------------------------

The short benches of the reference chain were run at the sixteen crossings outside CI on the installed cells, with the commands of ``make crossings``:

- saturation, fullscale, noise and bias_stb: `signoff sim benches/crossings.toml amp_ac amp_stb cmfb_stb bias_stb bias_start dac_start loop_delay noise saturation fullscale --corner (the sixteen) -j 3` on the commit that installs the bias amplifier (8dfab2c). The parking switches that this commit still held are off while converting, so these figures stand for the installed cells; its bias_start and dac_start figures are not used.
- bias_start and dac_start: `signoff sim benches/crossings.toml bias_start dac_start --corner (the sixteen) -j 2` on the commit that removes the parking switches and starts the dac_start deck from the power-down state (c74a156).
- wake: `signoff sim benches/crossings.toml wake --corner (the sixteen) --at vin=-0.5,0.5 --samples 0 -j 3` on the same commit; the column gives the lower ``vg_cm_min_v`` of the two inputs, the lowest virtual-ground common mode from the release of pd to valid.

The saturation columns give the smallest V_DS less V_DSAT over every device of the list in benches/saturation.sp and the device that sets it, and the same over the bias generator and the bias amplifier alone. The four locked corners are in the README, from CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - least margin (mV), device
     - bias generator and amplifier (mV)
     - fullscale (%)
     - additive (uV)
     - reference (uV)
     - reference 10-25 MHz (nV/rtHz)
     - bias_pm (deg)
     - bias_start (ns)
     - dac_start (ns)
     - lowest vg common mode (V)
   * - Limit
     - at least 50
     - at least 50
     - at most 0.5
     - at most 40
     - at most 150
     - at most 50
     - at least 45
     - at most 270
     - at most 396
     - 
   * - ss, 1.08 V, -40 C, wcs
     - 51.1, xdac.xnl
     - 75.9
     - 2.174
     - 36.94
     - 115.36
     - 43.3
     - 67.05
     - 142.569
     - 332.342
     - -0.2023
   * - ss, 1.08 V, -40 C, bcs
     - -8.8, xdac.xnl
     - 93.9
     - 2.631
     - 34.4
     - 102.23
     - 38.17
     - 61.31
     - 157.192
     - 159.207
     - -0.1594
   * - ss, 1.08 V, 125 C, wcs
     - -90.2, xdac.xnl
     - 69.9
     - 3.285
     - 48.24
     - 128.23
     - 36.28
     - 78.28
     - 202.024
     - 372.309
     - -0.164
   * - ss, 1.08 V, 125 C, bcs
     - -157.4, xdac.xnl
     - 60.1
     - 5.689
     - 48.05
     - 109.77
     - 39.6
     - 73.05
     - 215.466
     - 318.743
     - -0.1688
   * - ss, 1.32 V, -40 C, wcs
     - 89.9, xbiasamp.xmsb
     - 89.9
     - 1.832
     - 37.58
     - 116.81
     - 46.1
     - 65.61
     - 201.351
     - 255.901
     - -0.2195
   * - ss, 1.32 V, -40 C, bcs
     - 107.4, xbiasamp.xmsb
     - 107.4
     - 2.231
     - 35.0
     - 103.79
     - 41.29
     - 60.23
     - 124.901
     - 180.006
     - -0.2007
   * - ss, 1.32 V, 125 C, wcs
     - 38.3, xdac.xt1
     - 85.4
     - 2.553
     - 47.85
     - 130.6
     - 35.2
     - 78.06
     - 191.186
     - 346.994
     - -0.2518
   * - ss, 1.32 V, 125 C, bcs
     - 11.0, xdac.xt1
     - 111.1
     - 4.467
     - 46.26
     - 115.62
     - 34.13
     - 72.88
     - 172.091
     - 280.586
     - -0.2591
   * - ff, 1.08 V, -40 C, wcs
     - 89.0, xbiasamp.xmsb
     - 89.0
     - 1.719
     - 36.42
     - 116.52
     - 44.76
     - 65.31
     - 225.655
     - 302.622
     - -0.0938
   * - ff, 1.08 V, -40 C, bcs
     - 93.5, xdac.xnl
     - 101.3
     - 1.073
     - 33.78
     - 103.25
     - 40.33
     - 60.55
     - 113.771
     - 228.528
     - -0.1304
   * - ff, 1.08 V, 125 C, wcs
     - 1.5, xdac.xnr1
     - 68.9
     - 2.229
     - 47.32
     - 132.59
     - 34.83
     - 77.68
     - 244.009
     - 410.937
     - -0.1294
   * - ff, 1.08 V, 125 C, bcs
     - -58.7, xdac.xnl
     - 87.9
     - 3.166
     - 45.94
     - 115.88
     - 34.18
     - 73.34
     - 180.063
     - 288.966
     - -0.1361
   * - ff, 1.32 V, -40 C, wcs
     - 101.8, xbiasamp.xmsb
     - 101.8
     - 2.002
     - 36.84
     - 117.34
     - 46.89
     - 64.01
     - 212.354
     - 293.296
     - -0.1202
   * - ff, 1.32 V, -40 C, bcs
     - 114.0, xbiasamp.xmsb
     - 114.0
     - 1.341
     - 34.17
     - 104.06
     - 42.51
     - 59.51
     - 111.812
     - 156.012
     - -0.104
   * - ff, 1.32 V, 125 C, wcs
     - 1.1, xdac.xnr1
     - 71.4
     - 2.461
     - 47.26
     - 133.38
     - 34.72
     - 77.44
     - 174.547
     - 324.061
     - -0.2102
   * - ff, 1.32 V, 125 C, bcs
     - 13.1, xdac.xnr1
     - 90.7
     - 2.413
     - 45.33
     - 117.8
     - 32.77
     - 73.08
     - 144.188
     - 262.19
     - -0.2193


The bias generator and its amplifier keep at least 60.1 mV at every crossing, least at ss, 1.08 V, 125 C, bcs (xbiasamp.xmcb). The row misses on the DAC's own devices: the source gate chain's xnl at ss and ff, 1.08 V, down to -157.4 mV, and the tail diode and tail at ff and ss, 125 C (doc/failures/dac-drain-matched-reference.rst). The DC full scale misses everywhere, 1.07 to 5.69 %, worst at 0.30 V virtual grounds. The reference route holds its 150 uV (at most 133.4 uV, ff, 1.32 V, 125 C, wcs) and its 50 nV per root hertz near fs/2 (at most 46.9 at ff, 1.32 V, -40 C, wcs) at every crossing; the additive route misses at the eight crossings at 125 C (45.3 to 48.2 uV). bias_start holds 270 ns everywhere (at most 244.0 ns) with at least 59.5 degrees of bias-loop phase margin. dac_start misses its 396 ns at one crossing, ff, 1.08 V, 125 C, wcs (410.9 ns), and stands pending. No bias_start or dac_start deck fell back to a transient operating point at any crossing.

The virtual grounds' common mode dips to between -0.09 and -0.26 V after the release of pd, lowest at 125 C with 1.32 V. The dip was not removed: dac_start at the cold crossings reads 159.2 to 332.3 ns, and the wake rows hold at every crossing; the current of the junctions it forward-biases was not measured.

The loop model on the installed cells at ss, 1.32 V, -40 C, wcs (`signoff sim benches/crossings.toml model --corner typ,slow,cold,fast,ss_132_m40_wcs -j 5`) gives 62.10 dB for the worst tone and 63.42 dB for the mean, against 62.76 and 62.93 dB in the earlier run; the other fifteen crossings were not rerun with the model.

Drawn core, low-noise DAC
-------------------------

Each block's shortest bench and the wake-up at -0.5 and +0.5 FS were run at all sixteen combinations of ss and ff transistors, 1.08 and 1.32 V, -40 and 125 C, and worst-case (wcs) and best-case (bcs) passives, outside CI, with the drawn amplifier, common-mode feedback and network simulated through their merged extraction (doc/layout.rst) and the bias generator, its amplifier, the DAC, the ELD DAC and the comparator as schematics, with the commands of ``make crossings``:

- amp_ac, amp_stb, cmfb_stb, bias_stb, bias_start, dac_start and noise: `signoff sim benches/crossings.toml ... --corner (the sixteen) -j 4` on the commit that installs the DAC's noise fix (doc/failures/dac-flicker-noise.rst). The later commits change the DAC's switch drivers, which are static in these benches, and the whole-macro decks' options, which these benches do not use.
- loop_delay: the same command on the commit that gives the switch drivers 0.6 um pull-downs (doc/failures/dac-edge-spread-crossing.rst).
- wake: `signoff sim benches/crossings.toml wake --corner (the sixteen) --at vin=-0.5,0.5 --samples 0 -j 5` on the commit that runs the whole-macro decks at reltol 5e-4. Where it was run at two inputs, the worse of the two is given.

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
     - at most 1
     - at most 0.03
   * - ff, 1.08 V, 125 C, bcs
     - 109.5
     - 80.17
     - 105.1
     - 70.35
     - 260.2
     - 261.5
     - 1.255
     - 0.13
     - 42.9, missed
     - 143
     - 0.626
     - 0.02
   * - ff, 1.08 V, 125 C, wcs
     - 90.27
     - 78.13
     - 111.7
     - 69.13
     - 248.4
     - 264.4
     - 1.268
     - 0.2
     - 45.63, missed
     - 156.5, missed
     - 0.626
     - 0.02
   * - ff, 1.08 V, -40 C, bcs
     - 169.4
     - 54.49
     - 68.7
     - 61.21
     - 176.6
     - 240.9
     - 1.106
     - 0.01
     - 32.64
     - 114.4
     - 0.626
     - 0
   * - ff, 1.08 V, -40 C, wcs
     - 136.8
     - 55.2
     - 78.65
     - 59.03
     - 186.1
     - 312.1
     - 1.119
     - 0.05
     - 35.2
     - 126
     - 0.626
     - 0
   * - ff, 1.32 V, 125 C, bcs
     - 113.3
     - 80.47
     - 103.2
     - 69.85
     - 189.3
     - 263.1
     - 1.008
     - 0.11
     - 43.22, missed
     - 144
     - 0.626
     - 0
   * - ff, 1.32 V, 125 C, wcs
     - 93.18
     - 78.57
     - 109.3
     - 68.63
     - 263.2
     - 295.1
     - 1.019
     - 0.08
     - 45.99, missed
     - 157.2, missed
     - 0.626
     - 0.02
   * - ff, 1.32 V, -40 C, bcs
     - 177.7
     - 55.54
     - 77.98
     - 60.21
     - 180
     - 166.8
     - 0.8486
     - 0.459
     - 33.53
     - 116.5
     - 0.626
     - 0.02
   * - ff, 1.32 V, -40 C, wcs
     - 143.5
     - 56.47
     - 87.4
     - 57.96
     - 184.8
     - 290.5
     - 0.857
     - 0.597
     - 36.16
     - 128.3
     - 0.626
     - 0.02
   * - ss, 1.08 V, 125 C, bcs
     - 104.2
     - 75.33
     - 102.3
     - 73.38
     - 289.3
     - 267.3
     - 1.81
     - 0.28
     - 42.61, missed
     - 144.9
     - 0.626
     - 0.02
   * - ss, 1.08 V, 125 C, wcs
     - 85.73
     - 73.16
     - 110
     - 70.68
     - 283.6
     - 319.4
     - 1.834
     - 0.2
     - 45.41, missed
     - 155.6, missed
     - 0.626
     - 0
   * - ss, 1.08 V, -40 C, bcs
     - 157.2
     - 53.23
     - 60.91
     - 63.11
     - 198.7
     - 176.8
     - 1.916
     - 0.24
     - 32.42
     - 113.5
     - 0.626
     - 0
   * - ss, 1.08 V, -40 C, wcs
     - 126.7
     - 53.58
     - 71.52
     - 60.66
     - 202.8
     - 329.1
     - 1.941
     - 0.45
     - 34.89
     - 124.4
     - 0.626
     - 0.02
   * - ss, 1.32 V, 125 C, bcs
     - 108
     - 75.85
     - 102
     - 70.95
     - 212
     - 221.6
     - 1.378
     - 0.46
     - 43.62, missed
     - 145.5
     - 0.626
     - 0
   * - ss, 1.32 V, 125 C, wcs
     - 88.79
     - 73.89
     - 108.6
     - 69.8
     - 201.1
     - 315.5
     - 1.396
     - 0.57
     - 46.32, missed
     - 157.3, missed
     - 0.626
     - 0
   * - ss, 1.32 V, -40 C, bcs
     - 168.1
     - 54.44
     - 73.94
     - 61.22
     - 186.4
     - 199.9
     - 1.427
     - 1.81
     - 34.24
     - 117.5
     - 0.626
     - 0
   * - ss, 1.32 V, -40 C, wcs
     - 135.4
     - 55.06
     - 82.59
     - 59.07
     - 194.7
     - 324.2
     - 1.442
     - 1.4
     - 36.78
     - 128.9
     - 0.626
     - 0


The misses are listed in signoff/pending: the additive noise route at all eight crossings at 125 C (42.6 to 46.3 uV) and the reference route at the four at 125 C with worst-case passives (155.6 to 157.3 uV); see doc/failures/dac-flicker-noise.rst. Every other row holds at every crossing. bias_start reads at most 289.3 ns (ss, 1.08 V, 125 C, bcs, where it read 310.0 ns before the DAC's noise fix), since the bias generator's ib_dac output no longer waits for its own NMOS mirror. dac_start reads at most 329.1 ns. loop_delay_spread read 5.71 ps at ss, 1.32 V, -40 C, wcs with the first switch drivers and at most 1.81 ps with the present ones.

The earlier run on the drawn core with the first DAC (the commit that simulated the extraction's merged fingers) gave the same amplifier, common-mode and bias-loop figures within 2 %, bias_start up to 310.0 ns, dac_start up to 393.5 ns, and 71.8 to 82.3 uV additive and 266 to 305 uV reference noise.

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

Loop model, three tones, and the reference density near fs/2
------------------------------------------------------------

The model bench (``model``) and the noise bench (``noise``) were run at the four corners and the sixteen crossings with `signoff sim benches/crossings.toml model noise --corner typ,slow,cold,fast,(the sixteen) -j 6` on the commit that gives the model three tones and clock jitter. Each tone figure is one -6 dBFS tone over the same 16384 cycles after 256 settling cycles, with its own fixed seed (1, 2 and 3 for the tones near 100, 200 and 400 kHz), with the noise of both routes from .noise up to fs/2, the comparator's noise and 5 ps rms of white jitter on every clock edge. model.sndr_db is the worst of the three, the specification's row, and model.sndr_mean_db their mean, the project's row. The delay is the worst edge at 1 mV of overdrive in the block deck. noise.reference_hf_nv is the reference route's static-equivalent input-referred density averaged from 10 to 25 MHz, from a second .noise analysis in the noise deck.

At the four corners every row is met; cold is the least, at 63.18 dB worst and 63.92 dB mean:

.. list-table::
   :header-rows: 1

   * - Crossing
     - amplifier f_u (MHz)
     - delay at 1 mV (ns)
     - tone near 100 kHz (dB)
     - near 200 kHz (dB)
     - near 400 kHz (dB)
     - model.sndr_db (worst)
     - model.sndr_mean_db
     - model.sndr_noiseless_db
     - model.swing_peak_v
     - noise.reference_hf_nv
   * - Limit
     - 
     - 
     - 
     - 
     - 
     - at least 62
     - at least 63
     - 
     - 
     - at most 50
   * - typ
     - 129.52
     - 1.1468
     - 65.02
     - 64.64
     - 64.68
     - 64.64
     - 64.78
     - 64.97
     - 0.3464
     - 33.95
   * - slow
     - 85.75
     - 1.7702
     - 65.39
     - 64.38
     - 64.44
     - 64.38
     - 64.74
     - 65.91
     - 0.2489
     - 31.39
   * - cold
     - 126.74
     - 1.7133
     - 64.08
     - 64.5
     - 63.18
     - 63.18
     - 63.92
     - 65.19
     - 0.261
     - 40.41
   * - fast
     - 113.27
     - 0.9756
     - 66.8
     - 66.27
     - 66.46
     - 66.27
     - 66.51
     - 68.89
     - 0.4479
     - 28.82

At the crossings the worst tone stays at or above 62.76 dB (ss, 1.32 V, -40 C, wcs), and the mean misses the project's 63 dB at that one crossing, with 62.93 dB; it stands in signoff/pending as sndr-crossing. The crossings with worst-case passives at -40 C give 62.7 to 63.9 dB even without noise: at worst-case passives the network's RC products are about 1.2 times typical, so the loop runs at a smaller internal swing (0.25 to 0.27 V peak against 0.45 to 0.54 V with best-case passives), and the tones differ among themselves by up to 1.3 dB. Two retunings were tried in the model on the block parameters of this run (doc/failures/sndr-crossing-retune.rst), and neither lifted the least figure over the crossings.

The crossing of best-case passives with slow transistors and the longest measured delay is ss, 1.08 V, 125 C, bcs (1.746 ns), with 66.25 dB worst and 66.78 dB mean; ss, 1.08 V, -40 C, bcs (1.690 ns) gives 65.42 and 66.22 dB. With the measured delays, under 1.8 ns everywhere, best-case passives are not the loop's worst case. The model's largest differential swing is 0.544 V, at ss, 1.08 V, -40 C, bcs.

The reference density near fs/2 lies between 27.5 and 40.6 nV per root hertz at every corner and crossing, against 50; it is highest at -40 C with worst-case passives.

.. list-table::
   :header-rows: 1

   * - Crossing
     - amplifier f_u (MHz)
     - delay at 1 mV (ns)
     - tone near 100 kHz (dB)
     - near 200 kHz (dB)
     - near 400 kHz (dB)
     - model.sndr_db (worst)
     - model.sndr_mean_db
     - model.sndr_noiseless_db
     - model.swing_peak_v
     - noise.reference_hf_nv
   * - Limit
     - 
     - 
     - 
     - 
     - 
     - at least 62
     - at least 63
     - 
     - 
     - at most 50
   * - ss, 1.08 V, -40 C, wcs
     - 126.74
     - 1.7133
     - 64.08
     - 64.5
     - 63.18
     - 63.18
     - 63.92
     - 65.19
     - 0.261
     - 40.41
   * - ss, 1.08 V, -40 C, bcs
     - 157.19
     - 1.6896
     - 66.56
     - 66.68
     - 65.42
     - 65.42
     - 66.22
     - 66.94
     - 0.5439
     - 33.92
   * - ss, 1.08 V, 125 C, wcs
     - 85.75
     - 1.7702
     - 65.39
     - 64.38
     - 64.44
     - 64.38
     - 64.74
     - 65.91
     - 0.2489
     - 31.39
   * - ss, 1.08 V, 125 C, bcs
     - 104.29
     - 1.7458
     - 66.4
     - 67.7
     - 66.25
     - 66.25
     - 66.78
     - 68.59
     - 0.4951
     - 27.53
   * - ss, 1.32 V, -40 C, wcs
     - 135.39
     - 1.1847
     - 63.22
     - 62.76
     - 62.8
     - 62.76
     - 62.93
     - 62.67
     - 0.2659
     - 40.45
   * - ss, 1.32 V, -40 C, bcs
     - 168.09
     - 1.1704
     - 65.14
     - 64.66
     - 65.57
     - 64.66
     - 65.12
     - 66.24
     - 0.5062
     - 36.81
   * - ss, 1.32 V, 125 C, wcs
     - 88.79
     - 1.3185
     - 62.82
     - 63.63
     - 63.51
     - 62.82
     - 63.32
     - 64.28
     - 0.2506
     - 32.35
   * - ss, 1.32 V, 125 C, bcs
     - 108.05
     - 1.3025
     - 65.76
     - 66.1
     - 66.23
     - 65.76
     - 66.03
     - 67.52
     - 0.4802
     - 28.6
   * - ff, 1.08 V, -40 C, wcs
     - 136.88
     - 1.0673
     - 63.28
     - 63.94
     - 63.74
     - 63.28
     - 63.66
     - 63.88
     - 0.2696
     - 38.22
   * - ff, 1.08 V, -40 C, bcs
     - 169.46
     - 1.0539
     - 65.86
     - 65.99
     - 64.15
     - 64.15
     - 65.33
     - 66.94
     - 0.5036
     - 34.42
   * - ff, 1.08 V, 125 C, wcs
     - 90.28
     - 1.2445
     - 64.55
     - 63.52
     - 65.18
     - 63.52
     - 64.42
     - 64.24
     - 0.2542
     - 31.94
   * - ff, 1.08 V, 125 C, bcs
     - 109.53
     - 1.2311
     - 66.48
     - 65.22
     - 66.75
     - 65.22
     - 66.15
     - 69.03
     - 0.4575
     - 28.16
   * - ff, 1.32 V, -40 C, wcs
     - 143.54
     - 0.7937
     - 63.71
     - 62.96
     - 64.23
     - 62.96
     - 63.63
     - 62.7
     - 0.2729
     - 40.62
   * - ff, 1.32 V, -40 C, bcs
     - 177.66
     - 0.7847
     - 65.96
     - 64.7
     - 66.21
     - 64.7
     - 65.62
     - 66.11
     - 0.4997
     - 36.97
   * - ff, 1.32 V, 125 C, wcs
     - 93.21
     - 0.9856
     - 63.77
     - 63.26
     - 63.93
     - 63.26
     - 63.65
     - 64.6
     - 0.2558
     - 32.49
   * - ff, 1.32 V, 125 C, bcs
     - 113.27
     - 0.9756
     - 66.8
     - 66.27
     - 66.46
     - 66.27
     - 66.51
     - 68.89
     - 0.4479
     - 28.82

The earlier model run at the sixteen crossings (one tone near 100 kHz, no jitter, on the commit that lets the block simulations recover from a warned operating point) gave 61.90 dB at ff, 1.32 V, -40 C, wcs, where the worst of the three tones now reads 62.96 dB: with one tone a figure moves by up to about a decibel with the choice of tone and seed.
