Reference chain out of its range at 125 C
=========================================

Cause
-----

The bias amplifier was a folded cascode with a self-biased cascode load. At ss, 1.08 V, 125 C the pass-device gate sits near 0.43 V, where its sinks, output cascodes and loads were out of saturation, so its gain collapsed. It then neither forced vref across R_b with full gain (the feedback node sat 1 to 2 mV below vref at 125 C, 0.3 to 0.5 % of full scale) nor kept its own noise down (106 uV of the reference route at slow). The pass device's cascodes sat on the fixed 0.2 V tap of R_b, which left them 25 to 53 mV short of saturation at ff and 125 C, since their gate-source voltage falls with the threshold there. The saturation bench (benches/saturation.sp) was written for this fault: at its first run every one of the twenty corners and crossings was below 50 mV, and the bias amplifier's loads were short by 71 to 131 mV at every corner.

The figures of the first and second attempts come from the noise and saturation decks before their common-mode fix (doc/failures/noise-bench-common-mode.rst), with the virtual grounds at 0.52 V; the bias generator and its amplifier see the same operating point either way, and the DAC's margins differ.

First attempt: current-mirror amplifier
---------------------------------------

A PMOS pair into NMOS diodes, mirrored to an NMOS sink and, through a PMOS mirror, to a PMOS source at the output. Only the output is a high-impedance node, so it reaches from about 0.2 V to about 0.2 V below avdd. Every device of the amplifier was saturated by at least 46 mV at the twenty corners, but:

- the loop gain at DC was 44.5 dB at cold, and the feedback node sat 1.5 to 2.2 mV below vref (0.4 to 0.55 % of full scale), because the output devices' drain voltages differ from their diodes' by up to 0.4 V;
- the bias loop's phase margin was 18 to 44 degrees, the mirror poles near 12 MHz against a crossing of 4 to 8 MHz;
- its noise was 90 uV of the reference route at slow, led by the PMOS mirror's flicker noise.

At slow the reference route read 146.1 uV, with xbias.xmp1 80.9, xbiasamp.xmpo 40.6, xbias.xmp4a and xmp4b 40.5 each, xbiasamp.xmpm 39.7, xmpb 34.5, xmpa 34.3 and xdac.xnr2 27.4 uV as its eight largest shares. Smallest margins at slow: xdac.xnl -87, xbias.xmp4c 0, xbias.xmp1c 63, xdac.xnr1 and xnr2 64, xbiasamp.xmpt1 and xmpt2 85 and xdac.xns1 90 mV.

Second attempt: cascoded current-mirror amplifier
-------------------------------------------------

Low-voltage cascodes on every mirror for the gain. A cascode on a diode's side needs the diode's gate-source voltage to exceed two saturation voltages and two margins, that is a threshold above the cascode's saturation voltage and 0.1 V. At ff and 125 C the long devices' thresholds are 0.20 (NMOS) and 0.24 V (PMOS), so the diode-side cascodes ran in triode at fast: xbiasamp.xmpoc -207, xmnac and xmnbc -146, xmpmc -118 mV. No sizing moves the thresholds, so the attempt was dropped without a noise run.

Third attempt: folded cascode sized for the range (installed)
--------------------------------------------------------------

- The pass device and its copies are 32u/5u (W/L 6.4 against 3.2), which lifts the gate to 0.47 V at ss, 1.08 V, 125 C, bcs and 0.85 V at ff, 1.32 V, 125 C, wcs.
- The sinks (9u/4u) and the folding cascodes (8u/0.5u) run near weak inversion. Their bias is one current through two resistors: xrt sets the folding nodes a saturation voltage and a margin above avss, and xrb, with a microampere from xrg, holds the sink gate below the drain of xmnk, so xmnk stays saturated in weak inversion at ff and 125 C, where a plain diode keeps only 33 mV.
- The loads carry no cascode, which would need the threshold condition above. The output load's drain mismatch against its diode is a small offset, since the long pair (40u/1.25u, 3.75 uA a side) gives the gain; the bias loop's gain at 1 kHz is 57.4 to 69.1 dB at the sixteen crossings.
- 3.75 uA a side, a 1.9 uA cascode branch, and 7.4 pF through 2 kOhm at the output set the bias loop's crossing at 2.4 to 6.4 MHz with 59.5 to 78.3 degrees at the sixteen crossings, so that the pass device's noise, which the loop hands to the copies, rolls off before 10 MHz.
- The PMOS cascodes take their gate from a diode in weak inversion (xmpcd, 30u/5u at 2.5 uA) and a drop of about 0.2 V (xrcd, 80 kOhm), so that they hold the copies' drains a saturation voltage and a margin below ps whatever the DAC diode's gate level. A diode at a higher density than the copies (2.5u/5u) tracked the wrong way with temperature: the copies kept 59 mV at cold and 124 mV at fast, while the DAC copy's cascode kept 3 mV at ss, 1.08 V, 125 C, bcs. The cascodes are 64u/0.5u and 128u/0.5u, in weak inversion. The diode's sink comes from the NMOS mirror, so the start-up pulls the cascode gate down while feedback is low; without that pull the chain stayed at zero current at typ and cold.

Every device of the bias generator's chain and the bias amplifier keeps at least 60.1 mV at the sixteen crossings (xbiasamp.xmcb at ss, 1.08 V, 125 C, bcs). At slow the reference route reads 128.2 uV, with xbias.xmp1 82.1, xmp4a and xmp4b 41.0 each, xbiasamp.xmpa and xmpb 29.1 each, xdac.xnr1 and xnr2 27.2 each and xbiasamp.xmsb 19.3 uV as its eight largest shares; the additive route reads 48.2 uV, led by the amplifier's xamp.x16 and x3 (20.9 each), the network (xsabnet.x53 12.2, x37 11.3) and the DAC's constant sources (xdac.xpn1 to xpn3 11.6 each, xpp3 10.6). These figures are from `signoff sim benches/crossings.toml saturation fullscale noise dac_start --corner typ,slow,cold,fast` on the installed cells; the crossings are in doc/crossings.rst.

The DAC's own devices are not in range yet (xdac.xnl -90 mV and the tail xt1 to xt6 16 mV at slow); see doc/failures/dac-drain-matched-reference.rst.
