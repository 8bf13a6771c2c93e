DAC full scale and saturation at the virtual grounds' real level
===============================================================

Cause
-----

Full scale rests on the tail (xt1 to xt6) copying its reference diode (xnr1, xnr2) at six times the current. The kit's long NMOS devices have an output conductance of 15 to 40 % per volt at L = 4 to 32 um even when saturated, so the tail's and the diode's drains must agree within about 25 mV for 0.5 % of full scale. The tail's drain follows the virtual grounds (0.30 to 0.40 V, less the switch drop); the diode's drain follows its own gate (spread 0.1 to 0.15 V over the corners), shifted down by xrn. A fixed shift cannot track both. The DC full-scale bench (benches/fullscale.sp, both virtual grounds held at 0.30, 0.35 and 0.40 V, the decision held either way) reads 1.36 % at typ, 3.29 % at slow, 2.17 % at cold and 2.41 % at fast, worst at 0.30 V, and 5.4 % at ss, 1.08 V, 125 C, bcs.

The constant sources' gate chain sinks its shift current (xnl) at the source gate node vbp, which falls to 0.16 V at ss, 1.08 V, 125 C, where no kit NMOS at 125 C has a saturation voltage below about 0.19 V (xnl -90 mV at slow, -157 mV at that crossing). At the virtual grounds' real level the tail keeps only 16 mV at slow and -19 mV at ss, 1.08 V, 125 C, bcs.

Attempts
--------

All at the twenty corners and crossings, with the saturation and full-scale benches, on copies of the cell.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Smallest DAC margin
     - Full-scale error at 0.35 V
     - Result
   * - xrn from 16 um to 5 um
     - diode 57 to 69 mV at ff and 125 C; xnl still -155.8 mV
     - -3.04 to -0.27 %
     - dropped, moves the diode's drain further from the tail's
   * - the same, with the sources, their diodes and xkp at 40u/12u
     - xnl -33 mV (ss, 1.08 V, 125 C, bcs)
     - not run
     - dropped, the sources run 2.5 to 9.4 % above half the tail and add noise
   * - drain-matched reference: a 1 uA amplifier holds the reference units' drain (ib) at the tail node and drives the common gate; units 16u/8u; the source diodes fed straight from four tail copies
     - xam1, the amplifier's mirror load, -33 mV at ff and 125 C
     - within 0.23 %
     - a plain diode load fails at ff and 125 C
   * - the same with a follower (xaf) driving the mirror load's gate
     - -28.4 mV (xam1, ff, 1.32 V, 125 C, wcs); the tail and reference at least 85 mV
     - -0.056 to +0.229 % at every corner that converged
     - dac_start 436.3 ns at slow against 396; the dac_start and fullscale decks fall back to a transient operating point at cold; a second, latched operating point appears with other follower sizes (vbn high, the tail pulling its own node down)
   * - the same at 2 uA with a stronger start diode (slow only)
     - not run
     - not run
     - dac_start 468 ns at slow

The drain-matched reference meets the full-scale row but brings its own range problem at ff and 125 C (hot ff wants a larger follower drop, cold at 1.08 V a smaller one), a start that misses dac_start at slow and a latch hazard, so it is not installed. The DAC stays as it was, and both rows stay pending with these figures. The next step is an amplifier whose tail input comes from a replica of the virtual grounds' common mode through a replica switch, which removes the latch path, and a mirror load with less temperature drift.
