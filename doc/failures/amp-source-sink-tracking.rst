Output source and sink currents drifted apart over corners
==========================================================

Cause
-----

The PMOS output sources and NMOS sinks were biased from unrelated references, so their currents did not track across corners.

Fix
---

The source bias is taken from a tenth-scale replica of the output NMOS.
