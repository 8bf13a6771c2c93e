# alsbiq

alsbiq is a hard macro for IHP SG13G2: a second-order continuous-time delta-sigma modulator with a one-bit quantizer. It digitises the inductor-current and output-voltage sense signals of a multiphase buck controller, one channel per phase, over a 500 kHz band at 50 MHz sampling. Full scale is 0.6 V peak differential. It runs on sg13_lv devices from 1.08 to 1.32 V and from -40 to 125 C, powers down between bursts and wakes on a fixed schedule. Every analog block is hand-written SPICE on the kit's devices, the wake-up sequencer is synthesisable SystemVerilog, and a Python model of the loop carries the SNDR over the corners.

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

A StrongARM comparator with an SR latch decides on the rising clock edge. Its decision is retimed by a latch on a delayed copy of the clock, so the DAC edges do not move with the decision time. A balanced NRZ current-steering DAC feeds the virtual grounds, and a small excess-loop-delay DAC steps the passive RC summing node ahead of the comparator. The bias generator's folded-cascode amplifier forces vref across four units of the R1 resistor through a cascoded PMOS pass device, so the full scale I_D R1 = 6 (vref / 4 R1) R1 = 1.5 vref rests on a resistor ratio and a mirror ratio; every device of the bias generator and its amplifier stays saturated by at least 50 mV over the whole range (doc/failures/reference-chain-range.rst). The loop coefficients are derived in doc/loop_coefficients.rst.

## Results

The amplifier, its common-mode feedback and the network are drawn (doc/layout.rst, doc/layout.png), and every figure that involves them comes from their extraction (capacitance only, Magic, with each transistor's fingers merged and the smallest coupling capacitors grounded). The bias generator, its amplifier, the DAC, the ELD DAC and the comparator are still schematics with estimated wire loads and the kit's junction areas. The sequencer is synthesised, placed and routed by the kit's OpenROAD flow. The table gives the least, the typical and the greatest value over the four corners, and the source column says whether a figure comes from the loop model, the transistors with the core extracted, or the layout.

Figures from the CI run of commit 62a8522 (`.ci/run` from a clean clone, empty HOME), signoff/alsbiq.toml and signoff/core.toml.

| figure | limit | least | typ | greatest | source | bench |
| --- | --- | --- | --- | --- | --- | --- |
| SNDR, worst of three -6 dBFS tones near 100, 200 and 400 kHz, 500 kHz band, 16384 cycles, 5 ps rms clock jitter | at least 62 dB | 63.32 (slow) | 64.58 | 65.49 (fast) | model on simulated blocks, core extracted | model |
| the same, mean of the three tones (project row) | at least 63 dB | 63.61 (cold) | 65.27 | 66.16 (fast) | model on simulated blocks, core extracted | model |
| the same, worst tone, stretch | at least 68 dB | 63.32 (slow) | 64.58 | 65.49 (fast) | model | model |
| 200-cycle bitstream mean, model against transistors, -0.5, 0, +0.5 FS | at most 0.02 FS | 0 (typ) | 0 | 0.01 (cold) | model and transistors, core extracted | agree |
| SNDR on transistors, -6 dBFS tone near 100 kHz, 2048 cycles (typ only) | at least 58 dB | | 66.9 dB (typ) | | transistors, core extracted | sine |
| amplifier unity-gain frequency, loaded | at least 75 MHz | 85.73 (slow) | 129.5 | 129.5 (typ) | core extracted | amp_ac |
| amplifier loop phase margin | at least 45 deg | 53.58 (cold) | 60.83 | 80.47 (fast) | core extracted | amp_stb |
| common-mode loop phase margin | at least 45 deg | 71.52 (cold) | 87.62 | 109.9 (slow) | core extracted | cmfb_stb |
| bias loop phase margin | at least 45 deg | 67.01 (cold) | 70.16 | 78.23 (slow) | schematic, core extracted as load | bias_stb |
| bias start-up to 1 % (project row at 270 ns beside it) | at most 300 ns | 142.6 (cold) | 142.6 | 202.0 (slow) | schematic, core extracted as load | bias_start |
| DAC tail start-up to 1 % from bias enable, from the power-down state (project row) | at most 396 ns | 241.8 (typ) | 241.8 | 372.3 (slow) | schematic, core extracted as load | dac_start |
| clock edge to DAC switching, 1 mV overdrive | at most 4 ns | 1.008 (fast) | 1.217 | 1.941 (cold) | schematic | loop_delay |
| change of that delay from 1 to 100 mV overdrive (project row) | at most 5 ps | 0.11 (fast) | 0.27 | 0.45 (cold) | schematic | loop_delay |
| power-down release to valid, -0.5, 0, +0.5 FS | at most 1 us | 0.626 (typ) | 0.626 | 0.626 (typ) | transistors, core extracted | wake |
| 100-cycle bitstream mean error after valid, -0.5, 0, +0.5 FS | at most 0.03 FS | 0 (typ) | 0 | 0 (typ) | transistors, core extracted | wake |
| the same under mismatch, 6 samples at typ, -0.5 and +0.5 FS | at most 0.03 FS | 0 (typ) | 0 | 0.02 (typ) | transistors, core extracted | wake |
| supply power, converting (typ only) | at most 3.0 mW | | 1.559 mW (typ) | | transistors, core extracted | power |
| power-down analog supply current, clock running (fast only) | at most 3 uA | | 1.400 uA (fast) | | transistors, core extracted | powerdown |
| in-band noise, additive route (project row) | at most 40 uV rms | 36.94 (cold) | 39.70 | 48.24 (slow) | .noise estimate, core extracted | noise |
| in-band noise, reference route, static-equivalent (project row) | at most 150 uV rms | 115.4 (cold) | 116.1 | 128.2 (slow) | .noise estimate, core extracted | noise |
| reference route's density, static-equivalent, averaged from 10 to 25 MHz (project row) | at most 50 nV/rtHz | 32.76 (fast) | 36.72 | 43.27 (cold) | .noise estimate, core extracted | noise |
| in-band input-referred noise, stretch | at most 25 uV rms | 121.1 (cold) | 122.7 | 136.9 (slow) | .noise estimate, core extracted | noise |
| smallest V_DS less V_DSAT of the devices that set or carry the DAC's current (project row) | at least 50 mV | -90.2 (slow, xdac.xnl) | 93.9 | 93.9 (typ) | schematic, core extracted as load | saturation |
| DC full-scale error, virtual grounds held at 0.30, 0.35, 0.40 V (project row) | at most 0.5 % | 1.364 (typ) | 1.364 | 3.285 (slow) | schematic | fullscale |
| sequencer self-checking bench failures | 0 | | 0 (typ) | | RTL, Icarus | sequencer |
| sequencer outputs unknown after reset | 0 | | 0 (typ) | | RTL, Icarus | sequencer |
| sequencer worst setup slack, slow and fast, 5 % derate | at least 0 ns | | 3.974 ns (typ) | | routed layout | flow |
| sequencer worst hold slack, slow and fast, 5 % derate | at least 0 ns | | 0.1375 ns (typ) | | routed layout | flow |
| sequencer detailed-route violations | 0 | | 0 (typ) | | routed layout | flow |
| area, amplifier (bounding box) | reported | | 117,672 um2 | | layout | extraction |
| area, common-mode feedback (bounding box) | reported | | 15,133 um2 | | layout | extraction |
| area, network (bounding box) | reported | | 67,391 um2 | | layout | extraction |

The loop model (doc/model.rst) integrates the state equations of the biquad, the amplifier's fitted response, the summing node, the NRZ DAC and ELD DAC and the one-bit quantizer exactly between switching instants. Its bench ``model`` first simulates the blocks at the same corner (doc/block_parameters.rst): the network's resistors and capacitors, the loaded amplifier fitted to four poles and two zeros, the summing pole, the DAC current, the ELD step, the clock-to-DAC delay at 1, 10 and 100 mV of overdrive, the comparator's polarity and offset, and the input-referred .noise spectra of both routes from 10 Hz to 25 MHz. Additive noise enters at the input and reference noise as a relative error of the DAC current, each a seeded sequence shaped to its spectrum up to fs/2, and every clock edge moves by 5 ps rms of white jitter. The comparator's noise is an estimate, because ngspice has no periodic noise analysis: .noise of the StrongARM's tail and input pair held at their mid-integration level, referred to the input and weighted by the integration window (58 ps at fast to 188 ps at cold), which leaves out the cross-coupled pairs, the latch and kT/C. The bench runs three -6 dBFS tones near 100, 200 and 400 kHz on one 16384-cycle record, each with its own fixed seed: the specification's row sndr reads the worst of the three and the project's row sndr_mean their mean, because tones at one corner differ by up to about 1.3 dB.

The model agrees with the transistors on the 200-cycle bitstream means at -0.5, 0 and +0.5 FS (bench ``agree``, which runs the wake deck on for 200 cycles after valid). The datasheet's transistor SNDR comes from `make sine-long`, the whole macro at slow on a 4096-cycle record (40 bins in band), beside the noiseless model on the same record and tone; the 2048-cycle sine bench in CI has 20 bins in band, and for one circuit it moved from 60.7 to 66.5 dB under small numerical changes (doc/failures/extraction-finger-count.rst).

The long sine at slow, run on the cells before the bias amplifier's redesign of doc/failures/reference-chain-range.rst and not repeated since, gives 63.52 dB on transistors (4096 cycles, 97.66 kHz, peak swing 0.254 V), where the noiseless model prints 67.03 dB on the same record and tone. The model itself moves from 61.3 to 67.6 dB on that record with 1 % of amplitude or the tone's phase, so the two agree within the spread of a one-tone estimate. The transistors also show a third harmonic at -74 dB that the linear model leaves out (doc/sine_long.rst).

`make sweep` records the model's SNDR against f_u/fs and input amplitude at typ and at cold, the model's worst corner (doc/sweep.rst). Against f_u/fs it stays within about 1 dB of 64.5 dB (typ) and 63.5 dB (cold) from 0.7 to 1.5 and falls to 60 dB at 0.5. Against amplitude it peaks near 66 dB at -3 dBFS, and at 0 dBFS the loop overloads. The model has no output clipping, so its swing there (3.7 V) is not the circuit's. The model was run at all sixteen crossings of the ranges, including best-case passives with slow transistors and the longest delay (doc/crossings.rst).

The sequencer's self-checking bench compares every output with a reference model of the schedule on every cycle of 10,000 fixed-seed random cycles of pd, rst_n and clock stops, and the reset test counts the outputs left unknown after reset in Icarus. The flow (rtl/flow) places and routes it on a 120 by 120 um die and times it with one Liberty corner loaded at a time. Its setup slack is that of the 5 ns bound on the asynchronous clears from pd and rst_n; paths clocked by clk keep about 15 ns.

The noise rows are estimates from .noise of the loop filter, the DAC and the bias with the decision held and the input at +1 FS, split by route from ngspice's per-device shares (benches/measure.py); a pattern of the route table that matches no device, or a route with no device, fails the bench. The additive route is missed at 125 C, where the amplifier, the network and the DAC's constant sources lead, and stands in signoff/pending. The saturation row (V_DS less V_DSAT over every device that sets or carries the DAC's current) and the DC full-scale row (the DAC current against 1.5 vref / R1 with both virtual grounds held at 0.30, 0.35 and 0.40 V) are missed on the DAC's own tail reference and source gate chain and stand pending with three recorded attempts (doc/failures/dac-drain-matched-reference.rst). Every plain deck's post fails when ngspice reached its operating point only by the transient fallback. The planted faults and the rows that catch them are listed in doc/faults.rst. Rows that are not met stand with their reasons in signoff/pending, which CI prints.

![Spectrum of the bitstream](doc/spectrum.png)

![Wake-up](doc/wake.png)

![Input-referred noise](doc/noise.png)

![Model SNDR against f_u/fs](doc/sweep_fu.png)

![Model SNDR against amplitude](doc/sweep_amplitude.png)

![Drawn core: amp (top), cmfb, sabnet](doc/layout.png)

`make plots` makes the spectrum, wake-up and noise plots (doc/plots.py) from the sine run at typ, the wake run at typ and +0.5 FS and the model bench's parameter file at typ of a `signoff run`, and the layout plot (doc/layout_plot.py) from build/gds. `make sweep` makes the two sweep plots.

## Ports

| port | direction | description |
| --- | --- | --- |
| avdd, avss | supply | analog supply, 1.08 to 1.32 V |
| dvdd, dvss | supply | sequencer supply, same domain as avdd |
| vinp, vinn | input | 0.6 V peak differential full scale, common mode 0.6 V, driven from at most 50 Ohm |
| vref | input | 0.4 V reference |
| clk | input | 50 MHz, 50 % duty |
| pd | input | power-down, asynchronous, high in power-down and while the supplies rise |
| rst_n | input | sequencer reset, asynchronous, active low |
| dout | output | bitstream, changes within 4 ns after the rising clock edge, sampled on the falling edge |
| valid | output | high once the bitstream is valid |

## Wake-up

pd and a low rst_n clear every flip-flop of the sequencer at once, with or without a clock. pd must be high, or rst_n low, while avdd and dvdd rise, and is released once both are within 1.08 to 1.32 V, because the sequencer has no power-on reset and a bias generator enabled during a slow supply ramp starts slowly. Only the release of pd passes a two-flip-flop synchroniser. The outputs reach the analog blocks through the kit's buffer cells and each block's own input inverter.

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

The first command compiles the sequencer for co-simulation and runs the whole macro on a -6 dBFS tone at the typical corner. The second runs the sequencer's Icarus bench, the Python tests and `signoff run` on each configuration in signoff/. `make sim BENCH=NAME CORNER=CORNER` runs any one bench at one corner, and `make crossings` runs each block's shortest bench and the wake-up at -0.5 and +0.5 FS at all sixteen combinations of ss and ff, 1.08 and 1.32 V, -40 and 125 C, and worst-case and best-case passives (results in doc/crossings.rst). `make test` also runs signoff/core.toml beside it: the configuration of the drawn core (the amplifier, its common-mode feedback and the network), with the kit's DRC, LVS, capacitance extraction, the row core_ac on the drawn cells alone, and a planted layout fault that LVS must catch. `make layout` draws the core into build/gds with KLayout from layout/core.py (doc/layout.rst), and every `signoff` command that needs the layouts runs it first. After each configuration CI prints the run time of every simulation, longest first (benches/runtimes.py). `make sequencer-sim` runs the sequencer's directed bench and then rtl/sequencer_bench.sh, the bench `sequencer`: a self-checking bench that compares every output with a reference model of the schedule under fixed-seed random pd, rst_n and clock stops, and a reset test that counts outputs left unknown. The bench `model` simulates the blocks at its corner and runs the loop model on them (benches/model_bench.py), and the bench `agree` runs the whole macro for 200 cycles after valid at -0.5, 0 and +0.5 FS and the model on the same corner's blocks (benches/agree.py). `make sweep` runs the model bench at typ and cold and the model's sweeps of SNDR against f_u/fs and amplitude (doc/sweep.rst), outside CI, and `make sine-long` runs the whole macro at slow on a 4096-cycle record beside the model bench at the same corner (benches/long.toml). `make flow` runs rtl/flow/run.sh, the bench `flow`, which takes the sequencer through the kit's OpenROAD flow into build/flow at 50 MHz with the slow and fast Liberty corners and a 5 % derate, and prints the worst slacks and the detailed-route violations.

## Repository

| folder | contents |
| --- | --- |
| cells | one leaf block a file, and the top level alsbiq |
| benches | one ngspice deck a row, the model's block simulations (benches/model) and the measurement code and its post-processing |
| rtl | the sequencer, its d_cosim wrapper, its Icarus benches, and in rtl/flow its OpenROAD flow (configuration, SDC and timing report) |
| model | the loop model (doc/model.rst) and its sweeps |
| layout | the script that draws the amplifier, its common-mode feedback and the network from the kit's PCells |
| signoff | the configuration, the copy of the locked limits, the pending list |
| tests | pytest tests of the measurement code, the loop model, the block-parameter reader and the flow's report reader; tests/cases holds their inputs and the planted faults |
| doc | design review, loop coefficients, the loop model and its block parameters, the drawn core, crossings of the ranges, mismatch, planted faults, design failure notes, the datasheet plots and their generators |

## Simulation time

CI on commit 62a8522 (a clean clone, `.ci/run` with an empty HOME, 8 cores) took 3347 s (55.8 min) and passed (SIGNOFF OPEN alsbiq with only the pending saturation, full-scale and additive-noise rows open, SIGNOFF PASS core), with 189.1 core-minutes of simulation in 77 runs. The longest runs were the 2048-cycle sine at typ (40.9 min), the four agreement runs (15.3 to 16.4 min each) and the wake-ups (up to 3.1 min each); the planted faults took 4.1 min. For its first 38 minutes the machine also ran the thirty-sample mismatch and the crossing wake-ups at the lowest priority, so this wall time is higher than CI alone. `.ci/run` prints its wall time and, after each configuration, the run time of every simulation, longest first (benches/runtimes.py).

Outside CI: `make crossings` (each block's shortest bench, the model and the wake-up at the sixteen crossings), `make mismatch` (thirty samples of the wake-up at two inputs), `make sweep` (the model at typ and cold and its two sweeps), `make sine-long` (the whole macro at slow on 4096 cycles on one core, 56 min in the recorded run) and `make flow` (the sequencer's OpenROAD flow). The history of these times and of the solver settings is in doc/simulation_time.rst.
