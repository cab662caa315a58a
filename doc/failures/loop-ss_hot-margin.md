# Loop: margin at ss_hot on the model bench

The model bench (commit e09b572, schematic block runs) gives 65.28 dB at ss_hot without noise or mismatch and 62.14 to 63.66 dB over three mismatch samples with the `.noise` estimate of 58.5 nV/rtHz, against the loop's own targets of 67 dB and 64 dB. The `sndr` row's 62 dB is met by 0.14 dB. tt, ss_cold and ff_hot meet both targets, and the slow, cold crossing with high R and C misses them as well (66.86 dB clean) (`doc/model.md`).

Thirty mismatch draws at ss_hot (`make mismatch`) scored 26, from 60.74 to 64.43 dB with a mean of 62.95 dB, and three of them fall under 62 dB.

## Cause

The kit moves R and C to 1.33 of nominal at ss_hot, and the capacitors are centred for RC 0.9 to keep the low-RC corners stable with the OTAs' lags. Every coefficient of the loop is then 0.68 of its target, the noise transfer function is weak, and the shaped noise in the band is about 3 dB above that of the other corners. The input noise is also highest there (the resistors are larger and hotter).

## Attempts

1. A quieter fp_ota1 (doubled tail, longer sinks). It cut the front end's noise by 6 to 12%, but INT1's phase margin fell to 59.3 deg at ss_cold and 48 deg at tt, so the cell was left as it was (`doc/failures/fp_ota1-front-end-noise.md`).
2. The loop's coefficients moved one at a time by 10% on the model, with the nominal ss_hot and ss_cold block values of commit 8891f81: C1, C2, Rdac2 and R2. None lifted ss_hot above its 66.3 dB there, and each that helped ss_cold cost ss_hot.
3. An in-band NTF zero on the model: a cross-coupled 1.8 to 2.6 MOhm pair from INT2's output to INT1's virtual ground, ideal, lifts ss_hot to 67.2 to 67.3 dB clean and every other corner by 1 to 4 dB.

4. The resonator built (`doc/resonator.md`): 2.2 MOhm of res_xhigh_po from INT2's outputs to INT1's virtual grounds, with C1 and C2 centred for RC 0.95 (branch commit b2f7c4b, schematic block runs). ss_hot gives 67.92 dB clean and 66.57 dB nominal with noise, and 64.70, 64.21 and 63.69 dB over the three mismatch samples. The clean target is met, and the 64 dB target is missed by 0.31 dB at one sample.

## Fix

The resonator of attempt 4 is the fix. It meets the clean target at every corner and at both cold crossings, and lifts the worst ss_hot sample from 62.14 to 63.69 dB, so the `sndr` row's margin at ss_hot grows from 0.14 to 1.69 dB. The 64 dB target for every sample is still missed at ss_hot by 0.31 dB, where the samples lose 2.4 to 2.9 dB to path mismatch and stand in `signoff/pending` with these figures.
