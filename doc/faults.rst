Planted faults
==============

Each planted fault is a patch in tests/cases whose first lines say that it is a deliberate test bug. signoff applies it to a copy of the project, remakes what the entry's build key names, and reruns the row the entry names at every corner. The fault is caught when that row fails. A crash or a missing figure is not a catch.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Configuration
     - Caught by
     - Figure under the fault
   * - One C1 unit's top plate on the wrong virtual ground
     - fault_layout_c1_unit.patch
     - core
     - LVS
     - netgen reports the mismatch
   * - The ELD DAC's switch drivers take d and db the wrong way round, so its step follows the decision
     - fault_eld_steering_crossed.patch
     - alsbiq
     - row ``sndr`` (the loop model)
     - eld.step_v +33.6 mV and 58.37 dB for the worst of three tones at cold (58.52 to 60.48 dB at the other corners), against -33.6 mV and 63.18 dB
   * - The retiming latch takes the comparator clock instead of its delayed copy
     - fault_retiming_clock.patch
     - alsbiq
     - row ``loop_delay_spread``
     - 153 ps at typ and 386 ps at cold, against at most 5 ps
   * - valid rises one clock edge early
     - fault_logic_valid_early.patch
     - alsbiq
     - row ``sequencer_bench``
     - 134 failures

The ELD figures come from the faults check of the CI run of commit e203545 (build/signoff/alsbiq/faults), with the three-tone model. The retiming and logic figures come from ``signoff sim`` of that row on a patched copy (retiming at typ and cold, logic at typ) on an earlier commit. The catch itself is judged by ``signoff run`` in CI. Under the ELD fault the model's amplifier output grows to twice its swing, and the model has no output clipping, so most of the fault shows as swing rather than as SNDR at -6 dBFS.

Two slips were tried as the second circuit fault and not kept, because no row sees them. Wiring the first switch of the bias generator's PMOS supply stack past its twin gives 1.38 uA in power-down at the fast corner, and the same slip in the DAC's PMOS stack 1.31 uA, against 1.27 uA intact and a 3 uA row, because the parked devices behind each stack still hold the leakage. The clock gate's second input wired to the clock, so that the comparator clocks in power-down, stopped the powerdown run with 'timestep too small', which is not a catch.
