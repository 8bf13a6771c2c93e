Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only the requirements and the plan. They worked concrete cases by hand and with behavioural loop models, not circuit simulation. A second review of the plan added one case. A review of the first landing, made from its netlists, reruns of its benches at crossings of the ranges and its noise split device by device, added the eight cases that follow it. Each row gives the failing case, its severity, the fix taken into the design, and the test or run that covers it in this repository. Rows whose covering run is not built yet are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Loop coefficients that ignore the amplifier's own lag (d = 0.1, g = 0.25) give 60.9 dB for the worst tone at the slow corner with a 75 MHz amplifier.
     - high
     - The delay d counts the amplifier lag 1/(2 pi f_u), so d is about 0.25, with g = 0.15, C1 = C2 = 7.6 pF, R2 = 4.6 kOhm and k0 = 0.061 FS (see the loop coefficients note).
     - Row ``sndr`` at every corner, on the loop model fed with the loaded amplifier's fitted response and the measured delays of that corner (bench ``model``), and the model run at best-case passives with slow transistors and the longest delay in doc/crossings.rst.
   * - A sink-only DAC pins the virtual grounds at 0.30 V, where a cascoded sink and its switch run in triode and the 6:1 mirror ratio fails by 3 to 5 %.
     - high
     - Rcm to avss holds the virtual grounds near 0.35 V by a resistor ratio. The DAC is balanced with no net common-mode current, its sources are long-channel and replica-biased at their own drain voltage, and the input pair is long-channel PMOS.
     - Rows ``wake_mean`` at the cold corner. The sweep of I_D against the virtual-ground voltage at slow and fast is pending.
   * - Common-mode sinks of 55 uA give about 40 uV rms in band and 3 to 6 mV of input offset.
     - high
     - No common-mode current in the DAC, degenerated sources, random offset budgeted at 1 mV (1 sigma).
     - Rows ``noise_stretch`` and ``wake_mean_mismatch``.
   * - With dac_en low and C1 shorted, the virtual grounds follow the output common mode to 0.54 V, where the PMOS pair is off at 1.08 V and -40 C, and the first 100-cycle window is off by 0.02 to 0.03 FS.
     - high
     - Rcm holds the common mode from the start, the reset shorts op to on and xp to xn, and the bias start step is 20 cycles.
     - Rows ``wake_valid`` and ``wake_mean`` at the cold corner, and the figure ``wake.vg_cm_release_v`` printed at release.
   * - With the clock stopped, a rising pd never passes the synchroniser, and a pd pulse inside a clock stop is never seen.
     - high
     - pd and a low rst_n clear every flip-flop asynchronously. Only the release of pd is synchronised.
     - Rows ``sequencer_bench`` (the self-checking bench, with random pd and rst_n pulses inside and outside clock stops) and ``sequencer_reset`` (unknown outputs after reset in Icarus), and ``make sequencer-sim``.
   * - d_cosim bridges drive 1.0 V at the 1.32 V corner, leave unknown outputs at 0.5 V and switch clk_en inside the clock's high phase.
     - medium
     - The bridges drive at the corner's supply with 100 ps edges into the kit's sg13g2 buffer cells, and the comparator's clock gate is latch-based.
     - Row ``powerdown`` at the fast corner, and the figure ``wake.clock_pulse_min_ns``.
   * - The amplifier's loop gain crosses unity twice (rising near 220 kHz, falling near 66 MHz), so a margin read at the first crossing reports -83 degrees.
     - medium
     - The margin is read at the highest falling unity crossing.
     - Row ``amp_pm`` and ``tests/test_measure.py::test_two_crossing_loop_reads_the_highest_falling_one``.
   * - The 2048-cycle sine run takes 28 to 35 minutes on one core, beyond a 30-minute run limit.
     - medium
     - The sine bench has ``minutes = 60``. The cost per clock cycle is measured on the wake deck and recorded in the README.
     - The CI log.
   * - About 65 um of single short switches leak 1 to 16 uA at ff, 1.32 V and 125 C.
     - medium
     - Every power-down path has a stack of two short switches.
     - Row ``powerdown`` at the fast corner.
   * - With best-case passives, slow transistors and 3 ns of delay, the first coefficients swing 1.42 V differential.
     - medium
     - g = 0.15 keeps the peak at or below 0.55 V differential.
     - The figure ``sine.swing_peak_v`` at typ, and the model's peak swing at the sixteen crossings in doc/crossings.rst.
   * - Above 1.6 MHz the virtual grounds follow the output common mode through C1 + C2 and close a positive loop through the input pair's tail.
     - medium
     - The common-mode loop is simulated with the network and the DAC attached.
     - Row ``cmfb_pm``.
   * - The SR latch drives the DAC directly, so each DAC edge moves with the decision time. At the cold corner 20 ps rms of edge variation would take the SNDR from 63.4 dB to about 61 dB, which a model with one delay per corner cannot see.
     - high
     - The decision is retimed by a latch on a delayed clock before it reaches the DAC and the ELD DAC.
     - Row ``loop_delay_spread`` of the project's own configuration at every corner, the planted fault that clocks the retiming latch from the undelayed clock, and the delay at 1, 10 and 100 mV that the loop model takes at each corner.
   * - At ss, 1.32 V, -40 C with worst-case passives the bias loop does not settle: the feedback node swings between 0.39 and 0.70 V for the whole microsecond of bias_start, and the whole macro's wake run there is off by 0.16 FS. The bias benches loaded the outputs with small diodes, not with the blocks.
     - high
     - Both bias benches load the generator with the network, amplifier, common-mode feedback, ELD DAC and DAC as during the bias start step. The cause was the start-up firing again on each undershoot of the feedback node, because its release level sits just below vref at that crossing (doc/failures/bias-start-refire.rst). A hold device keeps the start-up released while the mirror runs, the release comes later, and the bias amplifier's pair is halved so that the feedback-node pole sits further above the loop crossing.
     - Rows ``bias_pm`` and ``bias_start`` at every corner, and all sixteen crossings in doc/crossings.rst.
   * - The in-band noise is 293 uV rms at typ, ten times the plan, led by flicker noise of the DAC's 20u/1u reference devices (175 and 171 uV) and the bias pass device (74 uV). A loop with these levels gives 62.1 dB at slow, with no margin to the SNDR row.
     - high
     - Budgets of 40 uV on the additive route and 150 uV static-equivalent on the reference route. The noise bench splits its total by route from ngspice's per-device shares. Installed in part: the bias generator's copy sources straight into the DAC's tail diode, which takes three mirrors out of the feedback current's path, and the constant sources are long, uncascoded and on a gate of their own, whose noise moves both sides alike (doc/failures/dac-flicker-noise.rst). The routes fell from 77.7 and 286.7 uV at typ to 38.8 and 133.0 uV, but stay over their budgets at 125 C, where the bias amplifier, the bias pass device, the amplifier and the network lead.
     - The project's rows ``noise_additive`` and ``noise_reference`` at every corner (pending with their figures), and the model's ``sndr`` row, which injects both routes with their .noise spectra up to fs/2.
   * - dac_en at cycle 22 released the DAC's reference, cascode bias and start-up 40 ns before the integrators were released, while vbn alone carries about 2.6 pF charged by a 10 uA replica.
     - high
     - The DAC's tail diode, tail and constant sources run from bias_en. dac_en drives only the steering, whose drivers hold both switches on until it rises, and the ELD DAC. Since the noise fix the DAC has no self-biased cascode, so the zero-current state and its start-up (doc/failures/dac-start-release.rst) are gone; a kick device pulls the constant sources' gate down while they give less than 90 % of their share of the tail, so the tail cannot pull the virtual grounds down on its own (doc/failures/dac-flicker-noise.rst).
     - The project's row ``dac_start`` (bias enable to the tail within 1 %, at most 396 ns against release at 440 ns) at every corner and crossing, and ``wake`` at every corner.
   * - The additive budget of 30 uV cannot hold the DAC's constant sources, whose thermal floor is near 12 uV beside 18 uV from the network and 25 uV from the amplifier.
     - medium
     - The additive budget is 40 uV.
     - Row ``noise_additive``.
   * - CI took 49 min, bound by about 330 core-minutes of whole-macro transients, and ngspice drops trtol to 1 whenever XSPICE devices are present.
     - medium
     - ``set xtrtol=7`` in the whole-macro decks, kept after comparing the wake and sine figures at typ with and without it. `make signoff` runs both configurations at once and prints each simulation's run time after each (benches/runtimes.py). With the drawn core extracted, the extraction's coupling capacitors under 0.5 fF are grounded at both nets for simulation, which halves the whole-macro transients (doc/failures/extraction-finger-count.rst).
     - CI's wall time, recorded in the README.
   * - The amplifier's UGF is 80.3 MHz at slow against 75 MHz before any wiring is drawn.
     - medium
     - The tail and loads 1.25 times and the output stage 1.2 times larger (87.4 MHz at slow on the schematic, `signoff sim signoff/alsbiq.toml amp_ac --corner slow`), the Miller capacitors 0.06 pF and the common-mode trims 30 um so that both loops keep their margins and the trims their 15 % range. After drawing, 50 fF across each first-stage resistor damps the first stage's common-mode loop (doc/failures/amp-first-stage-cm-ringing.rst). With the extracted core amp_ugf is 82.7 MHz at slow, the least of the sixteen crossings (`make crossings`).
     - Row ``amp_ugf`` on the extracted core at every corner and crossing, and the core configuration's ``core_ugf`` on the drawn cells alone.
   * - With XSPICE devices present every whole-macro run takes its smallest time steps.
     - low
     - As the CI-time case above.
     - The recorded comparison in doc/simulation_time.rst.
   * - The virtual-ground common mode dips to about -0.15 V at bias start, as the amplifier's outputs fall through C1 and C2 and Rcm restores the common mode only with (R1 || Rcm)(C1 + C2).
     - low
     - None required. The wake rows pass.
     - The figure ``wake.vg_cm_release_v`` printed at release.
   * - The reference budget held a level but not the spectrum shape it rested on: a relative error of the DAC current multiplies the bitstream, whose power lies near fs/2, so the reference density near fs/2 folds into the band, and the same 155.6 uV white to fs/2 would give 62.2 dB where the measured shape gives 63.5 dB (finding 20).
     - high
     - A second reference budget, at most 50 nV per root hertz static-equivalent averaged from 10 to 25 MHz, beside the 150 uV in band, and the loop model with both routes' .noise spectra up to fs/2.
     - The project row ``noise_reference_hf`` (the noise deck's second .noise analysis, 10 to 25 MHz, at every corner; 27.5 to 40.6 nV at the corners and crossings, doc/crossings.rst), and the model bench, whose reference noise follows the same deck's spectrum up to 25 MHz (doc/block_parameters.rst).
   * - The loop's worst case is a crossing, best-case passives with slow transistors and a long delay, where a behavioural loop with 3 ns of delay falls to about 62.6 dB with noise and jitter (finding 27).
     - medium
     - The model runs at that crossing with the measured delay and must keep 62 dB; the coefficients are retuned if it does not.
     - The model at the sixteen crossings in doc/crossings.rst: 66.25 dB worst and 66.78 dB mean of three tones at ss, 1.08 V, 125 C, bcs (1.746 ns). The least figures are at worst-case passives and -40 C (62.76 dB worst, 62.93 dB mean at ss, 1.32 V, -40 C, wcs; the mean is pending as sndr-crossing), where two retunings tried in the model did not help (doc/failures/sndr-crossing-retune.rst).
   * - A model row on one unnamed tone passes or fails on the choice of tone and seed, since tones at one corner differ by 0.3 to 0.9 dB (finding 34).
     - medium
     - The model runs three -6 dBFS tones near 100, 200 and 400 kHz with fixed seeds (1, 2, 3), one 16384-cycle record and 5 ps rms of clock jitter; ``model.sndr_db`` is the worst tone and ``model.sndr_mean_db`` their mean.
     - The specification's row ``sndr`` on the worst tone and the project row ``sndr_mean`` at 63 dB, at every corner, and the pytest cases that the worst is taken whatever the order of the tones (tests/test_model_bench.py).

   * - The bias amplifier runs out of its range at ss, 1.08 V, 125 C, with its sinks, output cascodes and loads out of saturation, so it neither forces vref across R_b with full gain nor divides down its own noise (finding 21).
     - high
     - A folded cascode whose sinks and cascodes run near weak inversion, whose loads carry no cascode, and whose sink gate hangs below its bias device's drain; the pass device and copies at W/L 6.4, which lifts their gate into the range (doc/failures/reference-chain-range.rst).
     - The project row ``saturation`` (benches/saturation.sp), V_DS less V_DSAT of every device that sets or carries the DAC's current, at the four corners, and its column in doc/crossings.rst. The bias generator and the bias amplifier keep at least 60.1 mV at the sixteen crossings; the row stays pending on the DAC's own devices.
   * - R_b's own noise is a floor of the 10 uA chain: 31 uV input-referred at 125 C for 40 kOhm, with the pass device and its copy about 40 uV each (finding 22).
     - low
     - None while the model's rows hold; the chain stays at 10 uA and R_b = 4 R1.
     - Row ``noise_reference`` and the per-device tables of doc/failures/reference-chain-range.rst (R_b's four units 16.7 uV each at slow).
   * - A tail-gate RC filter adds its own kT/C in band (finding 23).
     - high, only with a filter
     - Does not apply: the DAC has no filter on its tail gate.
     - Nothing to cover; a design that adds the filter must add its kT/C line to the reference budget.
   * - A bypass that opens on the edge that starts the steering dumps channel charge onto a filtered gate (finding 24).
     - high, only with a filter
     - Does not apply: there is no filter or bypass, and the tail runs at its operating point from bias_en with both switches on until dac_en.
     - The wake rows at every corner.
   * - A filtered gate holds its start error through the wake window (finding 25).
     - high, only with a filter
     - Does not apply: there is no filtered gate.
     - Rows ``dac_start`` and ``wake_mean``.
   * - A parking switch on a filtered gate leaks through the filter resistor at 125 C (finding 26).
     - high at ff, 1.32 V, 125 C, only with a filter
     - Does not apply: there is no filter resistor, and the chain got no new parking switch (doc/failures/powerdown-operating-point.rst).
     - Row ``wake_mean`` at fast.
   * - The drawn core is about ten times its capacitor area, in three long rows around one channel (finding 28).
     - medium
     - A compact floorplan once the specification stands; not drawn yet.
     - The area rows of the README; the floorplan stands in signoff/pending as core-floorplan.
   * - The virtual-ground common mode dips to -0.19 V at cold at bias start (finding 29).
     - low
     - None required: the wake rows pass, and at -40 C the junctions it forward-biases conduct nothing measurable.
     - The wake bench's figure ``vg_cm_min_v``, the lowest common mode from the release of pd to valid, in the crossing table of doc/crossings.rst.
   * - A pass device at low gm / I under a fixed cascode tap leaves the pass device or the cascode short of drain voltage (finding 30).
     - high for the steered-current chain
     - The steered-current chain is not used. The 10 uA chain's cascodes no longer sit on the fixed R_b tap, which left them 25 to 53 mV short at ff and 125 C: a diode and a fixed drop set their gate, so the copies keep their drains a saturation voltage and a margin below ps at every corner.
     - Row ``saturation`` at the four corners and its crossing column.
   * - The steered-current chain slows the bias start and its power does not fit the old line (finding 31).
     - high for that chain
     - Does not apply: the chain stays at 10 uA. The pass device's larger gate is met by a stronger kick and a pull on the cascode gates during start.
     - Rows ``bias_start`` (project limit 270 ns) and ``bias_pm`` at every corner, and their crossing columns.
   * - No row sees a 1 % full-scale error; a mirror at unequal drain voltages moves full scale (finding 32).
     - medium
     - The project row ``fullscale``: I_D R1 / (1.5 vref) - 1 with both virtual grounds held at 0.30, 0.35 and 0.40 V and the decision either way, at most 0.5 %.
     - That row (benches/fullscale.sp) at the four corners and its crossing column. It misses by 1.4 to 5.4 % and stays pending with three recorded attempts (doc/failures/dac-drain-matched-reference.rst).
   * - A degenerated tail delays the DAC start at the cold crossings (finding 33).
     - medium, only for a degenerated tail
     - Does not apply: the tail is not degenerated.
     - Row ``dac_start`` and the wake rows at the sixteen crossings, and ``vg_cm_min_v``.
   * - pd released while the supplies rise: the sequencer has no power-on reset and the bias starts slowly, so valid can rise early.
     - high
     - pd high, or rst_n low, until both supplies are in range.
     - README, Wake-up; no deck ramps supplies.

Lesser findings were folded into the plan without a row of their own: the bias pass device is PMOS because an NMOS one does not fit at 1.08 V and -40 C, the bias amplifier's pair is long-channel PMOS in weak inversion, the comparator's input pair is chosen for a common mode near 0.5 V, R_b noise reaching the output through the mirror is counted in the noise budget, and the 0.02 FS step of a 100-bit mean is counted in the mean-error budget.
