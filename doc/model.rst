Loop model
==========

The loop model (the package ``model``) simulates the modulator from the block parameters of one corner, one JSON file a corner in the format that benches/model_blocks.py writes. It holds the differential state equations of the single-amplifier biquad, the amplifier's fitted A(s), the summing-node pole, the NRZ DAC and ELD DAC and the one-bit quantizer, and integrates them exactly between switching instants, so that an ideal loop reaches the SQNR of the discrete prototype NTF = (1 - z^-1)^2.

State equations
---------------

Both halves mirror each other, so the model works on differences (p less n). With vid the virtual-ground difference, vod = A(s) vid the amplifier output and v2 the voltage across C2 (vod less the zero-node voltage), charge balance at the virtual ground gives

.. code-block:: text

   (C1 + cx) dvid/dt + C1 dvod/dt = (vin - vid) / (R1 + Rs) - vid / Rcm + (vod - v2 - vid) / R2 + y I_D (1 + eps)
   C2 dv2/dt                      = (vod - v2 - vid) / R2
   dvs/dt                         = 2 pi f_s (vod + V_eld y - vs)

where I_D is dac.current_a, V_eld is eld.step_v, f_s is summing.pole_hz and eps is the relative error of the DAC current (the reference noise route). The ELD step enters through the summing pole, because the ELD DAC injects into the same RC node that R3 drives. A(s) is realised as a cascade of first-order sections, each zero paired with a pole, so a sweep of f_u over a decade stays well conditioned. A(s) must have at least as many poles as zeros.

The states are vid, v2, one state a pole of A(s) and vs.

.. list-table::
   :header-rows: 1

   * - State
     - Name in the model
     - Meaning
   * - vid
     - virtual_ground
     - xp - xn
   * - v2
     - zero_capacitor
     - voltage across C2, vod - (zp - zn)
   * - w_k
     - amplifier_k
     - one state of each amplifier section
   * - vs
     - summing
     - comparator input sp - sn

Clock period
------------

The comparator decides at t_n = n T from vs(t_n), its offset and its own Gaussian noise, and the decision is multiplied by the comparator's polarity. Both DACs switch at t_n + tau_d, with tau_d interpolated in log overdrive |vs - offset| between the three tabulated points and held outside them. The period is integrated in two segments, before and after the switching instant. The inputs are carried as extra states (vin with its slope, the DAC level and the ELD level), so each segment is one matrix exponential of the augmented system and vin is ramped between its samples at the clock edges. Each exponential is computed once for every segment length met in a run, with the lengths rounded to 1 fs, so a delay that moves with the overdrive costs one new exponential for each new value and the result stays exact. Until the first decision both DACs carry no differential current, as in the reset state of the macro.

With noise on, every clock edge moves by its own Gaussian offset of 5 ps rms, the most the ports table allows on clk, white from edge to edge. The comparator decides at the moved edge and both DACs switch tau_d after it, so each period is as long as the distance between its two edges, and the input is sampled at the moved edges. The segment lengths then take new values every cycle and cost an exponential each (about 1 s more for a tone of 16640 cycles).

The amplifier does not clip in the model. A loop whose amplifier output or summing node passes 100 V has run away: the run stops there, holds its last decision and is flagged.

Noise
-----

Both noise routes are seeded Gaussian sequences at the clock rate, shaped in the frequency domain to the tabulated one-sided density (linear in log frequency between the table points) up to fs/2. The additive route is added to vin at every clock edge. The reference route e_ref is divided by the full scale, -I_D R1, and multiplies the DAC level of each pulse. The comparator noise is drawn once a decision. Each route, and the clock's edge offsets, takes its own stream from numpy's SeedSequence of the given seed.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Function
     - Figure
   * - ``simulate(params, vin, cycles, noise=True, seed=1, edges=None)``
     - decisions from the reset state, the peak differential amplifier output at the clock and switching instants, and the run-away flag; edges holds each clock edge's offset from its nominal time
   * - ``tone(params, amplitude_dbfs=-6, tone_bin=None, cycles=16384, noise=True, seed=1, settle=256, jitter_rms=5e-12)``
     - one coherent tone's SNDR in the 500 kHz band from benches/measure.py, its frequency and the peak output; with noise, both routes, the comparator and the clock jitter
   * - ``sndr_db(params, amplitude_dbfs=-6, tone_bin=None, cycles=16384, noise=True, seed=1)``
     - SNDR in the 500 kHz band from benches/measure.py, a coherent tone in the odd bin nearest 100 kHz, after 256 settling cycles; minus infinity when the loop ran away or stuck at one decision
   * - ``three_tones(params, amplitude_dbfs=-6, noise=True)``
     - the rows' three tones, in the odd bins nearest 100, 200 and 400 kHz of one 16384-cycle record (100.7, 198.4 and 399.8 kHz), with seeds 1, 2 and 3
   * - ``worst_and_mean(figures)``
     - the least and the mean of tone figures, whatever their order; a stuck tone's minus infinity carries through
   * - ``dc_mean(params, vin_fs, cycles=200, skip=8, noise=True, seed=1)``
     - mean decision over cycles after skip cycles from the reset state, as the macro averages the 200 decisions after valid, 8 cycles after its integrators are released

Full scale is -current_a r1_ohm. The input reaches R1 through the 50 Ohm source, so a DC input of 0.3 FS gives a mean of 0.3 R1 / (R1 + Rs), 0.2985 with the typical values.

``python3 -m model.sweep PARAMS.json [PARAMS.json ...] --out doc`` runs SNDR against the amplifier's unity-gain frequency (0.5 to 1.5 times the clock, every pole and zero scaled by one factor) and against the input amplitude (-60 to 0 dBFS in 3 dB steps), three tones with seeds 1 to 3 a point, on two processes. It writes doc/sweep.rst, doc/sweep_fu.png and doc/sweep_amplitude.png. The parameter files in tests/cases were typed in from the landed design's values (tests/cases/model_params_typ.json) and from the slow corner's figures in this repository (tests/cases/model_params_slow.json), and they are no simulation results.

Checks
------

tests/test_model.py derives the sampled loop filter from the same period propagation as the simulation and checks that an ideal loop, matched by the equations of doc/loop_coefficients.rst, gives the prototype NTF within 1 % in band and out of band. It also checks that the ideal loop's SNDR is within 1.5 dB of the discrete prototype's on the same tone, the DC mean at plus and minus 0.3 FS, the filter response against R1, a reversed ELD step, a crossed DAC, the delay interpolation, the amplifier scaling, the noise levels and shaping, the clock jitter (seeded, 5 ps rms, a clean clock changing nothing, 200 ps taking a tone below 50 dB), the three tones' frequencies, the worst and mean in any order, and that garbled parameter files raise ModelError. tests/test_model_bench.py checks that the bench prints the worst tone as sndr_db whatever the order of the tones.

Limits
------

The amplifier is linear with no output limit, so an overloaded or mistuned loop shows its cost partly as swing. At typ a reversed ELD step costs about 6 dB at -6 dBFS and 12 dB at -3 dBFS, and the peak output rises from 0.33 to 0.6 V at -6 dBFS (means of three tones of 16384 cycles, noise off). The common mode is not modelled.
