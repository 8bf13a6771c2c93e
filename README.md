# alsbiq

alsbiq is a hard macro for IHP SG13G2: a second-order continuous-time delta-sigma modulator with a one-bit quantizer. It digitises the inductor-current and output-voltage sense signals of a multiphase buck controller, one channel per phase, over a 500 kHz band at 50 MHz sampling. Full scale is 0.6 V peak differential. It runs on sg13_lv devices from 1.08 to 1.32 V and from -40 to 125 C, powers down between bursts and wakes on a fixed schedule. Every analog block is hand-written SPICE on the kit's devices, and the wake-up sequencer is synthesisable SystemVerilog.

```
              R1        xp xn      op on      R3       sp sn
 vinp vinn --/\/\--+----[ amp ]----+----+----/\/\---+----[ comparator + SR + retiming ]--+--> dout
                   |   [ cmfb ]    |    |           |          ^ clk, latch-gated         |
                   +-- C1 from the opposite output, R2-C2 from the same output            |
                   +-- Rcm to avss                  +<--[ eld DAC ]<----------------------+
                   +<-----------------[ dac ]<--------------------------------------------+
 vref --> [ biasamp + bias ] --> 10 uA to amp, cmfb, eld; 20 uA into the dac
 clk, pd, rst_n --> [ sequencer ] --> bias_en, int_rst, clk_en, dac_en, valid
```

One fully differential two-stage feed-forward Miller amplifier carries a single-amplifier biquad. R1 and C1 form the first integrator, and the R2-C2 branch from the output on the same side adds the second integrator and the stabilising zero, so

    v_od / v_id = (1 + s R2 C) / (s^2 R1 R2 C^2),  C1 = C2 = C

A StrongARM comparator with an SR latch decides on the rising clock edge. Its decision is retimed by a latch on a delayed copy of the clock, so the DAC edges do not move with the decision time. A balanced NRZ current-steering DAC feeds the virtual grounds, and a small excess-loop-delay DAC steps the passive RC summing node ahead of the comparator. The bias generator forces vref across four units of the R1 resistor, so the full scale I_D R1 = 6 (vref / 4 R1) R1 = 1.5 vref rests on a resistor ratio and a mirror ratio. The loop coefficients are derived in doc/loop_coefficients.rst.

## Results

The amplifier, its common-mode feedback and the network are drawn (doc/layout.rst, doc/layout.png) and every figure below that involves them comes from their extraction (capacitance only, Magic, with each transistor's fingers merged and the smallest coupling capacitors grounded); the bias generator, its amplifier, the DAC, the ELD DAC and the comparator are still schematics with estimated wire loads and the kit's junction areas. The loop model is not built yet. The figures come from one `signoff run signoff/alsbiq.toml -j 3` outside CI on the commit that runs the whole-macro decks at reltol 5e-4 (47 min with other runs beside it, of which the sine run took 30.3 min), and the core's from `signoff run signoff/core.toml` in the CI run of the commit that recorded the drawn core's figures (the drawn cells have not changed since). CI runs both configurations on every landing. The crossings of the ranges are in doc/crossings.rst and thirty mismatch samples in doc/mismatch.rst.

| figure | limit | value | corner | source | run |
| --- | --- | --- | --- | --- | --- |
| SNDR, -6 dBFS tone near 100 kHz, 2048 cycles, 500 kHz band | at least 58 dB | 65.6 dB | typ | core extracted | sine |
| amplifier unity-gain frequency, loaded | at least 75 MHz | 85.7 (slow) to 129.5 MHz | all four | core extracted | amp_ac |
| the same, drawn cells alone with kit devices | at least 75 MHz | 86.1 (slow) to 131.3 MHz | all four | core extracted, Magic's own netlist | core_ac (signoff/core.toml) |
| amplifier loop phase margin | at least 45 deg | 53.6 (cold) to 80.5 deg | all four | core extracted | amp_stb |
| common-mode loop phase margin | at least 45 deg | 71.5 (cold) to 110.0 deg | all four | core extracted | cmfb_stb |
| bias loop phase margin | at least 45 deg | 60.7 (cold) to 70.7 deg | all four | core extracted as load | bias_stb |
| bias start-up to 1 % | at most 300 ns | 189.4 to 283.6 (slow) ns | all four | core extracted as load | bias_start |
| DAC tail start-up to 1 % from bias enable | at most 396 ns | 204.7 to 329.0 (cold) ns | all four | core extracted as load | dac_start |
| clock edge to DAC switching, 1 mV overdrive | at most 4 ns | 1.01 (fast) to 1.94 (cold) ns | all four | schematic | loop_delay |
| change of that delay from 1 mV to 100 mV overdrive | at most 5 ps | 0.11 to 0.45 ps | all four | schematic | loop_delay |
| power-down release to valid | at most 1 us | 0.626 us | all four, vin -0.5, 0, 0.5 FS | core extracted | wake |
| 100-cycle bitstream mean error | at most 0.03 FS | 0 to 0.02 (cold, -0.5 FS) FS | all four, vin -0.5, 0, 0.5 FS | core extracted | wake |
| the same under mismatch, 6 samples | at most 0.03 FS | 0 FS | typ, vin -0.5, 0.5 FS | core extracted | wake |
| the same, 30 samples outside CI | at most 0.03 FS | 0 to 0.02 FS, sigma 0.0069 FS at -0.5 FS | typ, vin -0.5, 0.5 FS | core extracted | `make mismatch`, doc/mismatch.rst |
| supply power, converting | at most 3.0 mW | 1.56 mW | typ | core extracted | power |
| power-down analog supply current, clock running | at most 3 uA | 1.27 uA | fast | core extracted | powerdown |
| in-band noise, additive route | at most 40 uV rms | 34.9 (cold) to 45.4 (slow) uV rms, missed at slow and fast | all four | .noise estimate, core extracted | noise |
| in-band noise, reference route, static-equivalent | at most 150 uV rms | 124.4 (cold) to 155.6 (slow) uV rms, missed at slow | all four | .noise estimate, core extracted | noise |
| in-band input-referred noise (stretch) | at most 25 uV rms | 129 (cold) to 162 (slow) uV rms, not met | all four | .noise estimate, core extracted | noise |
| area, amp, cmfb, sabnet (bounding boxes) | reported | 117,670, 15,133 and 67,391 um2, 200,194 um2 in all | | layout | signoff/core.toml |
| SNDR, -6 dBFS, worst corner | at least 62 dB | not built | | model | |

The DAC's noise fix (doc/failures/dac-flicker-noise.rst) cut the two noise routes from 77.7 and 286.7 uV at typ to 38.8 and 133.0 uV: the bias generator now sources 20 uA straight into the DAC's tail diode, and the constant sources are long, uncascoded and on a gate of their own, brought up by a kick device. It also brought bias_start at slow from 291.2 to 283.6 ns and held it at every crossing. Both noise rows are still missed at 125 C, where the bias amplifier, the bias pass device, the amplifier and the network lead; three attempts are recorded. The DAC's switch drivers fall through 0.6 um devices, since with 0.4 um the delay moved 5.7 ps with overdrive at one crossing (doc/failures/dac-edge-spread-crossing.rst). Every transistor row keeps at least 10 % margin at the four corners except bias start-up (5.5 % at slow) and the DAC start-up, whose project row already holds 10 % to release. The noise figures are estimates from .noise of the loop filter, the DAC and the bias with the decision held, since ngspice has no periodic noise analysis, and they are split by route from ngspice's per-device shares (benches/measure.py). The sine figure is one 2048-cycle estimate with 20 bins in band and moves by several dB with any change of the bitstream: on one netlist, ngspice's two matrix solvers gave 62.6 and 66.5 dB (doc/failures/extraction-finger-count.rst). Rows that are not met or not built yet are listed with their reasons in signoff/pending, which CI prints.

![Spectrum of the bitstream](doc/spectrum.png)

![Wake-up](doc/wake.png)

![Drawn core: amp (top), cmfb, sabnet](doc/layout.png)

The plots are made by `make plots` (doc/plots.py and doc/layout_plot.py) from the sine run at typ and the wake run at typ and +0.5 FS of the run named above, and from build/gds. The sine figure was 62.9 dB on the schematic before the amplifier grew and was drawn.

## Ports

| port | direction | description |
| --- | --- | --- |
| avdd, avss | supply | analog supply, 1.08 to 1.32 V |
| dvdd, dvss | supply | sequencer supply, same domain as avdd |
| vinp, vinn | input | 0.6 V peak differential full scale, common mode 0.6 V, driven from at most 50 Ohm |
| vref | input | 0.4 V reference |
| clk | input | 50 MHz, 50 % duty |
| pd | input | power-down, asynchronous, high in power-down |
| rst_n | input | sequencer reset, asynchronous, active low |
| dout | output | bitstream, changes within 4 ns after the rising clock edge, sampled on the falling edge |
| valid | output | high once the bitstream is valid |

## Wake-up

pd and a low rst_n clear every flip-flop of the sequencer at once, with or without a clock. Only the release of pd passes a two-flip-flop synchroniser. The outputs reach the analog blocks through the kit's buffer cells and each block's own input inverter.

| step | rising clock edges after pd falls | outputs |
| --- | --- | --- |
| power-down | | bias_en 0, int_rst 1, clk_en 0, dac_en 0, valid 0 |
| bias start | 2 | bias_en 1, which also starts the DAC's tail diode, tail and constant sources |
| loop start | 22 | clk_en 1, dac_en 1, which hands the DAC's steering to the decision and enables the ELD DAC |
| release | 24 | int_rst 0 |
| valid | 32 | valid 1 |

The reset shorts op to on and xp to xn, so the stored difference goes to zero while both common modes stay where they run. Until dac_en rises the DAC's steering drivers hold both switches on, so its tail runs and settles during the bias start step and splits evenly between the shorted virtual grounds. Rcm from each virtual ground to avss holds the virtual grounds near 0.35 V from the moment the input is driven.

## Running

The project needs ngspice 45 with d_cosim and Icarus Verilog's libvvp (ivlng), Icarus Verilog, KLayout with the kit's PCell library, Magic and netgen (which signoff runs for LVS and extraction), the IHP SG13G2 kit under $PDK_ROOT, Python 3 with the packages in requirements.txt, and `signoff`, the sign-off command. Only SIGNOFF PASS, the last line of `signoff run`, is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN.

```
python3 -m pip install -r requirements.txt && make sim BENCH=sine CORNER=typ
make test
```

The first command compiles the sequencer for co-simulation and runs the whole macro on a -6 dBFS tone at the typical corner. The second runs the sequencer's Icarus bench, the Python tests and `signoff run` on each configuration in signoff/. `make sim BENCH=NAME CORNER=CORNER` runs any one bench at one corner, and `make crossings` runs each block's shortest bench and the wake-up at -0.5 and +0.5 FS at all sixteen combinations of ss and ff, 1.08 and 1.32 V, -40 and 125 C, and worst-case and best-case passives (results in doc/crossings.rst). `make test` also runs signoff/core.toml beside it: the configuration of the drawn core (the amplifier, its common-mode feedback and the network), with the kit's DRC, LVS, capacitance extraction, the row core_ac on the drawn cells alone, and a planted layout fault that LVS must catch. `make layout` draws the core into build/gds with KLayout from layout/core.py (doc/layout.rst), and every `signoff` command that needs the layouts runs it first. After each configuration CI prints the run time of every simulation, longest first (benches/runtimes.py). `make sequencer-sim` runs the sequencer's directed bench and then rtl/sequencer_bench.sh, the bench `sequencer`: a self-checking bench that compares every output with a reference model of the schedule under fixed-seed random pd, rst_n and clock stops, and a reset test that counts outputs left unknown. `make flow` runs rtl/flow/run.sh, the bench `flow`, which takes the sequencer through the kit's OpenROAD flow into build/flow at 50 MHz with the slow and fast Liberty corners and a 5 % derate, and prints the worst slacks and the detailed-route violations.

## Repository

| folder | contents |
| --- | --- |
| cells | one leaf block a file, and the top level alsbiq |
| benches | one ngspice deck a row, the measurement code and its post-processing |
| rtl | the sequencer, its d_cosim wrapper, its Icarus benches, and in rtl/flow its OpenROAD flow (configuration, SDC and timing report) |
| layout | the script that draws the amplifier, its common-mode feedback and the network from the kit's PCells |
| signoff | the configuration, the copy of the locked limits, the pending list |
| tests | pytest tests of the measurement code and the flow's report reader; tests/cases holds their inputs and the planted layout and logic faults |
| doc | design review, loop coefficients, the drawn core, crossings of the ranges, mismatch, design failure notes, the datasheet plots and their generators |

## Simulation time

The whole-macro decks run about 270 transistors with the sequencer in co-simulation. ngspice drops trtol to 1 whenever XSPICE devices are present, so the whole-macro decks set `xtrtol` before the transient (7 in the runs quoted in this paragraph, 5 and reltol 5e-4 now, doc/failures/wake-timestep-too-small.rst). At typ, side by side on two cores, the wake runs at -0.5 and +0.5 FS gave the same figures with and without it (valid at 0.626 us, mean error 0, common mode at release 0.3942 V) and took 2.3 against 3.4 min each (`signoff sim signoff/alsbiq.toml wake --corner typ --at vin=0.5,-0.5`, netlists of the first landing). The sine run at typ with it gave 65.65 dB and a peak swing of 0.322 V in 24.5 min, against 65.94 dB and 0.336 V without it in the first landing's CI. The two bitstreams differ bit by bit, and the 0.3 dB lies within the spread of a 2048-point SNDR estimate.

A wake run costs about 0.95 s a clock cycle against the sine's 0.70 s, because the start-up of every bias node forces short time steps. The 4 s a cycle seen in the first landing's CI came from running its 24 wake and mismatch runs at once on 8 cores. The sine bench has a 90-minute limit. With Magic's finger-by-finger extraction of the drawn amplifier (about 750 transistors) the sine run at typ had not finished after 48 minutes, so the models configuration simulates the extraction with each transistor's fingers merged (doc/layout.rst).

CI on the commit that recorded the low-noise DAC's figures (a clean clone, `.ci/run` with an empty HOME) took 2116 s (35.3 min) on 8 cores and passed: SIGNOFF OPEN alsbiq with only pending rows open, SIGNOFF PASS core. Its longest runs were the sine at 29.2 min, then loop_delay at 2.0 min and the wake runs at up to 1.9 min each. The grounding of the extraction's smallest coupling capacitors took the sine run from 43.9 min in CI to about 23 min at reltol 1e-3; reltol 5e-4 put back about a quarter (doc/failures/extraction-finger-count.rst).
