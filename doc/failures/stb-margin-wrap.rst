Phase margin printed as -280 degrees
====================================

Cause
-----

The first stability decks computed the margin in .control and the phase wrapped by 360 degrees.

Fix
---

The decks write the loop gain and benches/post.py reads the margin at the highest falling unity crossing, wrapped into -180 to 180 degrees.
