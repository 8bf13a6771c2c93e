The drawn core
==============

The amplifier (amp), its common-mode feedback (cmfb) and the biquad network (sabnet) are drawn by layout/core.py, which `make layout` runs in KLayout (`klayout -zz -r layout/core.py -rd out=build/gds`). It places the kit's PCells from the library SG13_dev (nmos, pmos, rppd, cmim, ptap1, ntap1, and via_stack for the top-metal vias) and wires them by hand-placed shapes. build/gds is written there and never committed. doc/layout.png is written from it by `make plots` (doc/layout_plot.py).

Wiring scheme
-------------

Each device's fingers are joined where the PCell leaves them open: the gates by a poly bar with a contact at every finger above the active, the sources (the even strips) by a metal1 bar below it, and the drains (the odd strips) by a via to a metal2 bar across the active. Each net of a cell has one horizontal metal2 track in a channel above the devices, drawn from its first to its last connection, and every terminal reaches its track by a vertical metal3 stub at an x chosen from the device's position (the gate at the left end of its bar, the drain at the middle of its bar, the source at the right end of its bar). Each group of devices, resistors or capacitors has its own stretch of the channel, so no two stubs cross; the script stops if two stubs of different nets come within 0.24 um. Every nmos group has a row of ptap1 ties on avss below it and every pmos group a row of ntap1 ties in one well on its bulk net. Nothing in the script searches for a route.

Matching
--------

- amp: the input pair is split into four 40 um units a side in the order dummy, p n n p p n n p, dummy, in its own well on tail; the first-stage loads and bleeds follow in the same order beside it; the output sinks, cascodes and sources of both sides alternate side by side in one orientation; the two feed-forward capacitors and the two Miller capacitors sit as pairs.
- cmfb: the error amplifier's pair is split in halves, sense ref ref sense; the two 200 kohm sense resistors are serpentines of one 0.5 um strip with a dummy strip at each end; the reference string is a serpentine of the 2 um R1 strip.
- sabnet: C1 and C2 of both sides are eight 3.8 pF units in one row, C1p C2n C1n C2p C2p C1n C2n C1p, so that every capacitor of the loop has the same centroid; R1, Rcm and R2 are strips of one 2 um rppd width, interleaved p and n, with a dummy strip at each end.

Series resistors are drawn as serpentines of equal strips and parallel devices as several PCells, which LVS merges. Every dummy has all its terminals on one net, so LVS drops it.

Checks and figures
------------------

`signoff run signoff/core.toml` runs the kit's KLayout DRC deck, LVS (Magic's extraction matched by netgen) and capacitance extraction on the three cells, then the row core_ac on their extraction at typ, slow, cold and fast. Its planted fault (tests/cases/fault_layout_c1_unit.patch) puts one C1 unit's top plate on the wrong virtual ground and must fail LVS. The figures of its last run are in the README. signoff/alsbiq.toml lists the three layouts, so every bench of the macro simulates their extraction; the other blocks are still schematics with estimated wire loads.

Magic writes every finger of a PCell as its own transistor, about 750 in the amplifier against 45 in its schematic. With that netlist the sine run at typ had not finished after 48 minutes, against about 25 on the schematic. `make extract` therefore runs `signoff extract signoff/core.toml` and merges the parallel fingers of each transistor into one with their finger count and the sums of their widths and junction areas (benches/merge_fingers.py), keeping every wiring capacitor except that each coupling capacitor under 0.5 fF between two nets becomes one to avss at each of them, which halves the whole-macro transients (doc/failures/extraction-finger-count.rst); signoff/alsbiq.toml names these files as the cells' extraction, which signoff checks against the schematic. The two netlists do not give the same figures: at slow amp_ac read 85.7 MHz on the merged one and 82.7 MHz on Magic's own, and at cold 126.7 against 121.5 MHz (`signoff sim` of each, same commit). The kit's model treats one transistor of n fingers and n one-finger transistors differently; the merged form is the one the schematics use. Both meet the 75 MHz row with 10 % margin.

The cells are long rows around one channel, which keeps the wiring simple and the stubs apart but makes the bounding boxes large (amp about 1500 by 78 um). Folding the amplifier into two or three rows with their own channels is the next step for area.
