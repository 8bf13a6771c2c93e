Loop coefficients
=================

The loop is matched to the discrete prototype NTF = (1 - z^-1)^2 with a one-bit quantizer, a non-return-to-zero DAC and a loop delay of d clock periods (T = 20 ns). For the biquad of the network, in which one amplifier carries R1, C1 = C2 = C and the R2-C2 branch, the loop matches the prototype when

.. code-block:: text

   T / (R1 C)          = g (1.5 + d)
   T^2 / (R1 R2 C^2)   = g
   k0                  = g (2 - (1.5 + d)(1 - d) - (1 - d)^2 / 2)

where g scales the internal swing and k0 is the excess-loop-delay step at the comparator in units of the full scale (0.6 V).

Delay
-----

The delay counts the clock-to-DAC time of the comparator and DAC (tau_d) and the lag of the loaded amplifier. The amplifier's response in the network is close to two poles about its unity crossing, so its lag is taken as 1/(2 pi f_u) + 1/(2 pi f_2), with f_u the loaded unity-gain frequency and f_2 the second pole of the two-pole fit that reproduces the phase at f_u. The figures below come from ``signoff sim signoff/alsbiq.toml amp_ac`` (f_u, with the fit printed in its log) and ``signoff sim signoff/alsbiq.toml loop_delay`` (tau_d at 1 mV of overdrive) on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - f_u (MHz)
     - f_2 (MHz)
     - tau_d (ns)
     - Amplifier lag (ns)
     - d
   * - typ
     - 123.3
     - 73.5
     - 1.22
     - 3.46
     - 0.23
   * - slow
     - 79.9
     - 61.5
     - 1.79
     - 4.58
     - 0.32
   * - cold
     - 124.9
     - 60.5
     - 1.91
     - 3.90
     - 0.29
   * - fast
     - 104.1
     - 110.7
     - 1.01
     - 2.97
     - 0.20

Values
------

The delay spans 0.20 to 0.32 across the corners, centred near 0.25, so the coefficients are set for d = 0.25 with g = 0.15. With R1 = 10 kOhm this gives C = 7.62 pF, R2 = 4.59 kOhm and k0 = 0.061 FS (36.6 mV differential). The network uses C1 = C2 = 7.6 pF (two 3.8 pF units each), R2 = 4.6 kOhm and an ELD step of 37 mV. The eld block gave 35.1 to 38.8 mV across the four corners in scratch runs with an ideal 10 uA reference, which are not among the benches. At d = 0.20 the matched step would be 28.8 mV and at d = 0.30 it would be 44.5 mV. The loop model is to confirm the SNDR at every corner with the corner's own f_u, f_2 and tau_d, and it is not built yet.
