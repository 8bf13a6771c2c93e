The model's mean SNDR misses 63 dB at one crossing with worst-case passives
===========================================================================

Cause
-----

With three tones and clock jitter (the model and noise benches at the four corners and sixteen crossings, doc/crossings.rst, "Loop model, three tones"), every corner meets both rows, and the mean of the three tones reads 62.93 dB at ss, 1.32 V, -40 C, wcs against the project's 63 dB; the worst tone there is 62.76 dB against the specification's 62. The same crossing gives 62.67 dB without any noise, so the figure is set by the loop's quantization noise, not by the noise routes. With worst-case passives the network's RC products are about 1.2 times typical, so T / (R1 C) falls by 1.2 and T^2 / (R1 R2 C^2) by about 1.44: the loop runs at g near 0.10 to 0.12 instead of 0.15, with half the internal swing of the best-case crossings. The loop coefficients (doc/loop_coefficients.rst) were set for d = 0.25 at typical passives.

Attempts
--------

Both were made in the model alone, on the block parameters of that run at all twenty corners and crossings (their params.json files), with the same three tones, seeds and jitter as the model bench. Figures are the worst tone and the mean, least over the twenty.

1. **ELD step scaled by 0.8, 1.2 and 1.4** (the eld block's step, which needs no change of the drawn network). Worst tone 62.16, 60.79 and 61.05 dB and least mean 63.00, 62.35 and 62.37 dB, against 62.76 and 62.93 dB as built. At ss, 1.32 V, -40 C, wcs the three gave 62.49/63.05, 62.88/63.08 and 61.70/62.55 dB; the gain at that crossing from 0.8 or 1.2 is lost at cold (61.60 dB worst at 1.2) or at ff, 1.32 V, -40 C, wcs (62.16 dB worst at 0.8). An earlier single-tone study without jitter scaled it by 0.6 and 0.8 with the same outcome.
2. **g raised by 1/0.9 and 1/0.8** (C1 and C2 scaled by 0.9 or 0.8, R2 by 1/0.9 or 1/0.8 and the ELD step by the same, which keeps the prototype NTF at the higher g). Worst tone 62.28 and 61.13 dB and least mean 62.93 and 63.03 dB; the peak swing rises to 0.605 and 0.669 V at ss, 1.08 V, -40 C, bcs. At ss, 1.32 V, -40 C, wcs the mean reads 63.22 and 63.57 dB, and cold falls to 62.94/63.73 and 61.13/63.15 dB.

Neither lifts the least figure over the crossings by more than the spread among three tones at one crossing (up to 1.3 dB), and both would need the drawn network or the ELD DAC changed and the sine and wake rows rerun. The coefficients stay as built.

Fix
---

None installed. The specification's row (worst tone at least 62 dB) holds at every corner and crossing, with 62.76 dB the least; the project's mean row holds at the four corners, with 63.92 dB the least (cold), and misses by 0.07 dB at ss, 1.32 V, -40 C, wcs, which stands in signoff/pending as sndr-crossing. A third attempt would have to take out the RC spread itself, for example with a capacitor bank in the network tuned against it, which the plan does not have.
