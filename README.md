# alsbiq

alsbiq is a hard macro for IHP SG13G2: a second-order continuous-time delta-sigma modulator with a one-bit quantizer. It digitises the inductor-current and output-voltage sense signals of a multiphase buck controller, one channel per phase, over a 500 kHz band at 50 MHz sampling. Full scale is 0.6 V peak differential. It runs on sg13_lv devices from 1.08 to 1.32 V and from -40 to 125 C, powers down between bursts and wakes on a fixed schedule. Every analog block is hand-written SPICE on the kit's devices, and the wake-up sequencer is synthesisable SystemVerilog.

```
              R1        xp xn      op on      R3       sp sn
 vinp vinn --/\/\--+----[ amp ]----+----+----/\/\---+----[ comparator + SR + retiming ]--+--> dout
                   |   [ cmfb ]    |    |           |          ^ clk, latch-gated         |
                   +-- C1 from the opposite output, R2-C2 from the same output            |
                   +-- Rcm to avss                  +<--[ eld DAC ]<----------------------+
                   +<-----------------[ dac ]<--------------------------------------------+
 vref --> [ biasamp + bias ] --> 10 uA to amp, cmfb, dac, eld
 clk, pd, rst_n --> [ sequencer ] --> bias_en, int_rst, clk_en, dac_en, valid
```

One fully differential two-stage feed-forward Miller amplifier carries a single-amplifier biquad. R1 and C1 form the first integrator, and the R2-C2 branch from the output on the same side adds the second integrator and the stabilising zero, so

    v_od / v_id = (1 + s R2 C) / (s^2 R1 R2 C^2),  C1 = C2 = C

A StrongARM comparator with an SR latch decides on the rising clock edge. Its decision is retimed by a latch on a delayed copy of the clock, so the DAC edges do not move with the decision time. A balanced NRZ current-steering DAC feeds the virtual grounds, and a small excess-loop-delay DAC steps the passive RC summing node ahead of the comparator. The bias generator forces vref across four units of the R1 resistor, so the full scale I_D R1 = 6 (vref / 4 R1) R1 = 1.5 vref rests on a resistor ratio and a mirror ratio. The loop coefficients are derived in doc/loop_coefficients.rst.

## Results

Figures from the schematic with estimated wire loads and the kit's junction areas. No block is drawn yet, so no figure comes from an extracted layout, and the loop model is not built yet. The sine figure comes from `signoff sim signoff/alsbiq.toml sine --corner typ`, every other figure from `signoff run` of signoff/alsbiq.toml without its sine bench, both on the netlists of this commit. CI runs the whole configuration on every landing.

| figure | limit | value | corner | source | run |
| --- | --- | --- | --- | --- | --- |
| SNDR, -6 dBFS tone near 100 kHz, 2048 cycles, 500 kHz band | at least 58 dB | 65.9 dB | typ | schematic | sine |
| amplifier unity-gain frequency, loaded | at least 75 MHz | 80.3 (slow) to 125.0 (cold) MHz | all four | schematic | amp_ac |
| amplifier loop phase margin | at least 45 deg | 61.5 (cold) to 88.5 deg | all four | schematic | amp_stb |
| common-mode loop phase margin | at least 45 deg | 80.8 (cold) to 115.6 deg | all four | schematic | cmfb_stb |
| bias loop phase margin | at least 45 deg | 47.4 (cold) to 62.8 deg | all four | schematic | bias_stb |
| bias start-up to 1 % | at most 300 ns | 208.6 to 299.2 (slow) ns | all four | schematic | bias_start |
| clock edge to DAC switching, 1 mV overdrive | at most 4 ns | 1.01 (fast) to 1.91 (cold) ns | all four | schematic | loop_delay |
| change of that delay from 1 mV to 100 mV overdrive | at most 5 ps | 0.19 to 0.43 ps | all four | schematic | loop_delay |
| power-down release to valid | at most 1 us | 0.626 us | all four, vin -0.5, 0, 0.5 FS | schematic | wake |
| 100-cycle bitstream mean error | at most 0.03 FS | 0 to 0.02 (slow) FS | all four, vin -0.5, 0, 0.5 FS | schematic | wake |
| the same under mismatch, 6 samples | at most 0.03 FS | 0 to 0.02 FS | typ, vin -0.5, 0.5 FS | schematic | wake |
| supply power, converting | at most 3.0 mW | 1.43 mW | typ | schematic | power |
| power-down analog supply current, clock running | at most 3 uA | 1.22 uA | fast | schematic | powerdown |
| in-band input-referred noise (stretch) | at most 25 uV rms | 278 (fast) to 303 (cold) uV rms, not met | all four | .noise estimate | noise |
| SNDR, -6 dBFS, worst corner | at least 62 dB | not built | | model | |

The peak differential swing of the amplifier in the sine run is 0.336 V. The noise figure is an estimate from .noise of the loop filter, the DAC and the bias with the decision held, since ngspice has no periodic noise analysis. It counts the DAC tail's noise as fully differential, which overstates it for a -6 dBFS tone, and it is dominated by flicker noise of the DAC's mirrors (doc/failures/dac-flicker-noise.rst). Rows that are not met or not built yet are listed with their reasons in signoff/pending, which CI prints.

![Spectrum of the bitstream](doc/spectrum.png)

![Wake-up](doc/wake.png)

The two plots are made by `make plots` (doc/plots.py) from the sine run at typ and the wake run at typ and +0.5 FS named above.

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
| bias start | 2 | bias_en 1 |
| loop start | 22 | clk_en 1, dac_en 1 |
| release | 24 | int_rst 0 |
| valid | 32 | valid 1 |

The reset shorts op to on and xp to xn, so the stored difference goes to zero while both common modes stay where they run. Rcm from each virtual ground to avss holds the virtual grounds near 0.35 V from the moment the input is driven.

## Running

The project needs ngspice 45 with d_cosim and Icarus Verilog's libvvp (ivlng), Icarus Verilog, the IHP SG13G2 kit under $PDK_ROOT, Python 3 with the packages in requirements.txt, and `signoff`, the sign-off command. Only SIGNOFF PASS, the last line of `signoff run`, is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN.

```
python3 -m pip install -r requirements.txt && make sim BENCH=sine CORNER=typ
make test
```

The first command compiles the sequencer for co-simulation and runs the whole macro on a -6 dBFS tone at the typical corner. The second runs the sequencer's Icarus bench, the Python tests and `signoff run` on each configuration in signoff/. `make sim BENCH=NAME CORNER=CORNER` runs any one bench at one corner, and `make crossings` runs each block's shortest bench at the crossings of the ranges that the locked corners leave out (results in doc/crossings.rst).

## Repository

| folder | contents |
| --- | --- |
| cells | one leaf block a file, and the top level alsbiq |
| benches | one ngspice deck a row, the measurement code and its post-processing |
| rtl | the sequencer, its d_cosim wrapper and its Icarus bench |
| signoff | the configuration, the copy of the locked limits, the pending list |
| tests | pytest tests of the measurement code |
| doc | design review, loop coefficients, crossings of the ranges, design failure notes, the datasheet plots and their generator |

## Simulation time

The whole-macro decks run about 270 transistors with the sequencer in co-simulation. The wake deck (145 clock cycles) took 118 s at typ on one core while other simulations shared the machine, about 0.8 s a clock cycle. The sine bench has a 60-minute limit.
