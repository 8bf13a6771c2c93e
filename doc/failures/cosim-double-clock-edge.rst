Sequencer ran at twice the clock rate in co-simulation
======================================================

Cause
-----

adc_bridge gives an unknown state while its input lies between in_low and in_high. Each rising clock edge therefore reached Icarus as 0 to x and x to 1, two posedge events, and bias_en came one clock after pd fell instead of two.

Fix
---

The co-simulation wrapper reads an unknown clk or pd as low and an unknown rst_n as high before they reach the sequencer. The synthesised sequencer is unchanged.
