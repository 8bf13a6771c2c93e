Whole-macro runs too slow on the drawn amplifier
================================================

Cause
-----

Magic writes every finger of a multi-finger PCell as its own transistor, so the extracted amplifier held about 750 transistors against 45 in its schematic. The sine run at typ on that netlist had not finished after 48 minutes (the schematic needed about 25), which would have run past the bench's limit in CI.

Fix
---

`make extract` merges the parallel fingers of each transistor (benches/merge_fingers.py, tested in tests/test_merge_fingers.py) and keeps every wiring capacitor, and signoff/alsbiq.toml simulates that netlist. The sine run then took 46.5 min outside CI and 43.9 min in CI. The merged and per-finger netlists differ by a few percent in bandwidth (doc/layout.rst). The sine bench's limit is 90 min.
