Block parameters of the loop model
==================================

The loop model takes its parameters from block simulations at the corner it runs, one JSON file a corner. ``benches/model_blocks.py`` runs them inside the command bench ``model`` of signoff/alsbiq.toml through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the drawn amplifier, common-mode feedback and network are simulated as their merged extraction and the other blocks as schematics. ``python3 benches/model_blocks.py --out params.json`` writes the file into $SIGNOFF_DIR and prints a few figures. Another bench gets the same dictionary from ``model_blocks.extract()``. The decks are templates under benches/model/, and every figure is read in Python from wrdata or print files. A simulation that fails, a log that reports an error or an operating point that was not found, and a fit that misses its checks all stop the script with a non-zero exit. A singular matrix on the way to an operating point is only a warning, because ngspice then steps gmin and the sources. The operating point counts as found when a stepping stage completed, and as not found when every stage failed, when the analysis was aborted or when ngspice fell back on a transient operating point.

Simulations
-----------

.. list-table::
   :header-rows: 1

   * - Deck
     - Arrangement
     - Parameters
   * - amp
     - benches/amp_ac.sp: bias generator, input servo, network, cmfb, eld and comparator attached, virtual grounds at AC ground, 10 Hz to 10 GHz
     - amp.dc_gain, poles_hz, zeros_hz, ugf_hz, the output common mode used by the other decks
   * - network
     - sabnet out of reset, xp driven at 0.35 V, every other pin held by its own source, the amplifier's input on both virtual grounds, 100 Hz to 1 MHz
     - network.r1_ohm, r2_ohm, rcm_ohm, c1_f, c2_f, cx_f
   * - blocks
     - bias generator, bias amplifier and DAC with both virtual grounds held at 0.35 V through ammeters, eld and comparator after the outputs held at their common mode, decision swept low and high, then AC from op and on
     - dac.current_a, eld.step_v, summing.pole_hz
   * - comparator
     - eld (decision held high) and comparator, clock through 50 Ohm with 100 ps edges, a differential ramp of 3 mV over 30 cycles (0.1 mV a cycle) centred on the held ELD step
     - comparator.offset_v, polarity, the integration time and levels for the noise estimate
   * - comparator_noise
     - the StrongARM's tail and input pair, copied from the netlist, with the tail on and the integrating nodes held at their mid-integration level
     - comparator.noise_rms_v (an estimate)
   * - delay
     - benches/loop_delay.sp's stand-ins (300 Ohm outputs, kit mirrors, virtual-ground network) at the amplifier's output common mode, three wide cycles, then 1, 10 and 100 mV in turn over twelve edges
     - dac.delay_s
   * - noise
     - benches/noise.sp (decision held, input at +1 FS, servo), 50 points a decade from 10 Hz to 26 MHz with each device's output spectrum, then 200 a decade over the band
     - noise.frequency_hz, additive_v2_hz, reference_v2_hz

The amplifier's response is fitted on the log of the complex ratio, starting from a linearised rational fit, with the decade about the unity crossing weighted five times. The fewest poles and zeros are taken that put the unity crossing within 1 % and its phase within 2 degrees of the measurement and stay within 1 dB and 5 degrees up to three times the crossing. The feed-forward path leaves a pole-zero doublet between 50 kHz and 2 MHz, so every corner needs four poles and two zeros. At fast process and 125 C with wcs passives a second doublet near 4 MHz appears, and these crossings take five poles and three zeros. The sign of dc_gain is that of the response at 10 Hz.

The delay deck first runs nine edges to fit the summing gain, the ELD step through the stand-in and the constant at the comparator, then runs the full pattern and accepts it when every measured edge sees its overdrive within 10 % and decides as intended. The three warm-up edges take 250 mV. The first decision after the operating point can go either way, and a wrong one leaves every later ELD state opposite to the one the drive cancels. The ELD step through the stand-in reaches about 60 mV at fast process, 1.32 V and -40 C, so a 100 mV warm-up cannot pull the decisions back in step there. The warm-up edges are left out of the fit. tau_d is the mean of the two rising and two falling decisions at each overdrive. Each delay is taken where the DAC current crosses half way to its new level for the last time, because the switches' charge injection can reach half way a few tens of picoseconds before the current turns. Both virtual grounds start at their common mode, because the stand-in network settles with about 100 ns.

The noise spectra are split by route from the device totals of the noise1 plot with the rules of NOISE_ROUTES in benches/measure.py and referred to the input by (onoise / inoise)^2 at each frequency. The script fails unless the in-band integral of each route is within 3 % of ngspice's own sum over the band, which is the noise bench's figure.

The comparator's noise is an estimate, since ngspice has no periodic noise analysis. The input-referred density of the tail and input pair is weighted by the sinc squared of the integration time, which is taken from the clock gate's rising edge until the StrongARM outputs have fallen by 0.3 V. The cross-coupled pairs, the latch, kT/C of the integrating nodes and flicker noise below 1 kHz are left out.

Results
-------

From ``signoff sim signoff/alsbiq.toml model --corner typ,slow,cold,fast -j 2``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - typ
     - slow
     - cold
     - fast
   * - R1, R2, Rcm (kOhm)
     - 9.985, 4.628, 13.97
     - 11.20, 5.184, 15.67
     - 10.88, 5.038, 15.22
     - 9.171, 4.253, 12.83
   * - C1, C2 (pF)
     - 7.612, 7.610
     - 8.374, 8.372
     - 8.369, 8.367
     - 6.856, 6.854
   * - cx (pF)
     - 2.92
     - 2.47
     - 3.05
     - 2.37
   * - amplifier DC gain
     - 1525
     - 617
     - 1910
     - 357
   * - unity crossing (MHz)
     - 129.5
     - 85.8
     - 126.7
     - 113.3
   * - summing pole (MHz)
     - 545
     - 455
     - 467
     - 637
   * - DAC current (uA)
     - -59.94
     - -53.05
     - -54.58
     - -65.59
   * - tau_d at 1 mV (ns)
     - 1.1315
     - 1.7491
     - 1.6963
     - 0.9567
   * - ELD step (mV)
     - -36.94
     - -35.17
     - -33.56
     - -38.92
   * - comparator offset (mV)
     - 0.061
     - 0.061
     - 0.058
     - -0.038
   * - comparator noise, estimate (uV rms)
     - 302
     - 351
     - 224
     - 430
   * - additive, reference noise in band (uV rms)
     - 38.73, 132.56
     - 45.29, 155.10
     - 34.76, 123.91
     - 43.21, 143.95

cx holds the amplifier's input pair and its feed-forward capacitors to the output source gates, with the amplifier's outputs held. tau_d changes by less than 1.5 ps from 1 to 100 mV at every corner. It is 70 ps below the loop_delay row at typ (1.2166 ns at 1 mV) because the comparator sees the amplifier's output common mode (0.556 V at typ) rather than the bench's 0.5 V. The same deck at 0.5 V gives 1.188 to 1.219 ns against loop_delay's 1.189 to 1.2166 ns.

The difference comes from the retiming clock, whose timer follows the comparator's input common mode. At ss, 1.32 V, -40 C with wcs passives the amplifier's outputs sit at 0.558 V, the comparator's inputs at 0.565 V, and clkd rises 1.005 ns after the clock edge at the pin. With the stand-in at 0.5 V the inputs sit at 0.506 V and clkd rises at 1.267 ns. The decision at 1 mV reaches q after 0.57 to 0.62 ns and 0.72 to 0.77 ns, before clkd in both cases, so d follows clkd and the delay does not move with overdrive. The deck gives 1.1708 ns at 1 mV and 1.1724 ns at 100 mV at 0.558 V, and 1.4334 ns (1.4470 ns at worst) and 1.4329 ns at 0.5 V, against loop_delay's 1.4425 ns at worst and 1.4 ps of spread.
