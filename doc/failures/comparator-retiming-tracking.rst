Retiming clock came too early at the cold corner
================================================

Cause
-----

A plain inverter delay line is slowest when hot, while the comparator is slowest when cold.

Fix
---

The delayed clock comes from a replica of the input pair at the input common mode, followed by two long-channel inverters.
