Noise grouping stopped by the extraction
========================================

Cause
-----

With the drawn cells extracted, the noise bench's post-processing stopped at every corner with "device xamp is in no noise route". The extraction ties each net that only capacitors reach to ground through a 1e15 ohm resistor that sits directly in the cell (xamp.rfloat0 and so on), and the routes matched only elements inside a cell's own instances (xamp.*).

Fix
---

The routes also take elements of the drawn cells themselves (xamp, xcmfb, xsabnet) as additive; their noise is negligible. A test in tests/test_noise.py covers such a resistor. The check that every device falls in a route and that the routes add up to the total is unchanged.
