Noise bench held the input at 0.9 V of common mode
===================================================

Cause
-----

The noise deck (benches/noise.sp) and the loop model's own noise deck (benches/model/noise.sp) meant to drive the input at +1 FS, 0.9 V on vinp and 0.3 V on vinn, so that the held decision balances at DC. The source that sets vinn was written the wrong way round (``vneg vsn_fs vsn dc 0.3``), which put vinn 0.3 V above its servo node instead of below it. Both inputs then sat near 0.9 V, the servo balanced the decision with a differential of nearly zero, and Rcm held the virtual grounds near 0.52 V instead of 0.35 V. Every noise figure before the fix, in the project's rows and in the loop model's noise spectra, came from that operating point. The first cut of the saturation bench copied the same lines.

The error was found while the DAC's tail was sized for the saturation row: at the virtual grounds' real level the tail has about 0.17 V less drain voltage than the deck showed.

Fix
---

``vneg vsn vsn_fs dc 0.3`` in both decks and in benches/saturation.sp. At the corrected operating point the additive route reads higher at 125 C (48.2 uV at slow against 45.4 uV before, on the same cells), because the amplifier's input pair and the DAC's constant sources run at other drain voltages; the reference route and its density near fs/2 are given in doc/failures/reference-chain-range.rst.
