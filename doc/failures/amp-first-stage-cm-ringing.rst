Common-mode loop margin lost to the drawn first stage
=====================================================

Cause
-----

With the amplifier drawn and extracted, cmfb_stb at cold read 37.3 deg against 60.9 deg on the schematic (`signoff sim signoff/alsbiq.toml cmfb_stb --corner cold`, core extracted). The loop gain had a sharp peak of +15.7 dB near 25 MHz. Removing the extracted capacitors of one net group at a time from the amplifier's netlist in a copy of that run showed where it came from: without those on mid the margin was 61.9 deg, without those on tail 59.8 deg, and without those on d1 and d2 it fell to 17.7 deg. The first stage holds its own common mode: the 40 kohm resistors bring the mean of d1 and d2 to mid, which drives the load gates and the replica. That local loop has a high gain, a slow pole at d1 and d2 (the output sinks' gates) and a second pole at mid (about 0.6 pF of load and replica gate behind 20 kohm). The drawn wiring slowed mid further and the loop rang near 25 MHz, which the output common-mode loop saw through the Miller capacitors.

In the first drawing mid and nbleed also ran from the bias group at one end of the cell to the loads, and moving the groups so that the first stage's nets run over the shortest stretch brought the margin to 54 deg, but the next change to the Miller capacitors took it to 44.6 deg again.

Fix
---

A 50 fF capacitor across each 40 kohm resistor (xcdp, xcdn) puts a zero near 80 MHz in the local loop and couples mid to the mean of d1 and d2 at high frequency, which damps the ringing. In the same copy 50, 100, 200, 400 and 700 fF gave 75, 89, 101, 109 and 111 deg and cost 0.5, 1.3, 2.4, 5.4 and 9.4 % of the amplifier's unity-gain frequency at slow, so the smallest was kept. With it the extracted core gives cmfb_pm 76.9 deg at cold and amp_ugf 82.7 MHz at slow.

Before the damping was found, the common-mode trim devices had been cut from 20 to 15 um to win margin. With the output stage 1.5 times larger that left the trim about half its former range, and at cold the common-mode loop ran out of range in dac_start, whose reset and steered DAC hold the amplifier off balance: the outputs wandered between 0.28 and 0.69 V and the DAC tail never settled (991 ns against 396 ns at cold, 355 ns before the amplifier grew). With the damping in place the trims are 30 um, three times the common-mode amplifier's load and 15 % of the output current as before; dac_start reads 351 ns at cold and cmfb_pm 70.6 deg there (`signoff sim signoff/alsbiq.toml cmfb_stb dac_start --corner cold`, merged extraction).
