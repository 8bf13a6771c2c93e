DAC start-up that lets go at the zero-current level
===================================================

Cause
-----

With the DAC started from bias_en and loaded into the bias start bench, the DAC's self-biased cascode sat in a near-zero-current state for about 300 ns at ff, 1.08 V, 125 C. Its start-up node is released by an NMOS on vbn, and at ff and 125 C that NMOS conducted enough at vbn = 0.13 V to beat the weak pull-up. The cascode gate then rose to 0.8 V, the cascodes cut off the replica current, and vbn stayed low until leakage moved it.

Fix
---

The release NMOS is 16 times weaker (0.5u/2u against 2u/1u), so it lets go above the zero-current level of vbn at every crossing. A source follower from the start node that lifts vbn during the start was tried as well. It brought dac_start at slow from 402 to 346 ns, but at the hot crossings with fast transistors it overshot and settled after release (438 to 453 ns), so it was not kept.

The self-biased cascode, its zero-current state and this start-up left the DAC with the noise fix of doc/failures/dac-flicker-noise.rst, whose constant sources need no cascode.
