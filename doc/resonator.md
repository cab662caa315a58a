# In-band NTF zero

The loop's coefficients follow the product of R and C, which the kit moves from 0.73 of nominal (ss_cold) to 1.33 (ss_hot). Without a resonator the capacitors had to be centred for RC 0.9 to keep the low-RC corners stable, and at ss_hot every coefficient was then 0.68 of its target. The noise transfer function was weak there, the model gave 65.28 dB clean, and the loop's own dynamics put the third and fifth harmonics of the sine at -67 to -68 dBc (`doc/failures/loop-ss_hot-margin.md`, `doc/distortion.md`).

`fp_resonator` feeds each of INT2's outputs back into the opposite virtual ground of INT1 through 2.2 MOhm of res_high_po, with the same sign as the feedback legs. With C1 and C2 this puts a pair of NTF zeros in the band, near 545 kHz at tt. The capacitors are now centred for RC 0.95 (C1 = 1.836 pF, C2 = 0.528 pF), which the resonator allows because it holds the noise shaping where the coefficients are low.

## Circuit

| Part | Value | Reason |
|---|---|---|
| Resistor | res_high_po, 0.35 um wide, eight segments of 275.4 um a side | 2.2 MOhm at tt, at the narrowest width to keep the spread capacitance down (about 80 fF a side) |
| Segments | the kit's model puts half of each segment's capacitance at each of its ends | a distributed line, so the lag at the zero is simulated rather than estimated |
| Wire estimate | 6 fF at each of INT2's outputs | about 150 um of metal 2 to INT1 |

The resistor has no path to a supply, so it draws no supply current with EN low. It does stand between the input pins then, in a path from one of INT1's virtual grounds through INT2's outputs to the other, and it sets much of the power-down input resistance that the README gives. The first resonator was res_xhigh_po, with a sixth of the capacitance, but the kit's model of it overflowed in the operating point of some whole-circuit runs (`doc/failures/resonator-xhigh_po-overflow.md`). The sines and overload runs below were made with it.

## Block figures

Rres and the lag are an AC run of one eight-segment side at each corner, far end held, at 600 kHz (the model bench's own instance prints the same two figures, `rresp_ohm` and `rres_lag_deg`). The zero, Q and decay time are the eigenvalues of the two integrators with the comparators held (the loop opened), using the model's equations with the block values that the model bench fitted at commit b2f7c4b, less the negative damping of the lag, taken to first order as the zero's frequency times half the lag there. The Q and decay time are therefore estimates.

| Corner | Rres | Rres / Rin | Lag at 600 kHz | Zero | Q with the loop open | Decay time |
|---|---|---|---|---|---|---|
| tt | 2.200 MOhm | 110 | 6.0 deg | 545 kHz | 8.0 | 4.7 us |
| ss_hot | 2.536 MOhm | 107 | 8.5 deg | 420 kHz | 7.8 | 5.9 us |
| ss_cold | 1.762 MOhm | 107 | 4.0 deg | 729 kHz | 5.9 | 2.6 us |
| ff_hot | 2.031 MOhm | 114 | 4.3 deg | 701 kHz | 6.0 | 2.7 us |

The resonator follows Rin over the corners to within 4%, so the zero moves with C1 and C2. The OTAs' finite gain and Rz damp the resonator by 3e5 to 6e5 /s, and the lag takes 1.4e5 to 2e5 /s of that back, so it still decays by itself when the loop is open. The model leaves the lag out.

## Loop on the model

A sweep on the model (xhigh_po resonator, no lag), with each corner's fitted block values scaled, chose the centring and the resistor (2^15 bits, -6 dBFS at 101.6 kHz, no noise or mismatch). Capacitors at RC 0.9 with 2.2 MOhm put the fast, cold crossing with low R and C (ff_cold_low_rc) at 65.5 dB. Centring at RC 0.95 lifted it to 69.0 dB and kept ss_hot at 68.6 dB. Centring at RC 1.0 gave 71.1 dB there but ss_hot 66.9 dB. 1.8 and 2.7 MOhm gave the same spread of figures, so the resistor is not critical.

The figures of the built loop are in `doc/model.md`.

## Overload

With the input beyond full scale the one-bit loop cannot balance INT1, and both integrators run to their rails. `benches/overload.sp` drives +1.2 of full scale for 2.5 us, from 0.5 us after EN, then returns to +0.5, and counts the ones in 128 bits during the overload and from 250 ns, 500 ns, 1 us and 1.5 us after it. `make overload CORNER=C` runs it. No row reads it.

| Corner | Ones, 128 bits in overload | From 250 ns after | From 500 ns | From 1 us | From 1.5 us | INT1, INT2 peak in overload |
|---|---|---|---|---|---|---|
| ss_hot | 128 | 93 | 96 | 96 | 95 | 1.03 V, 1.58 V |
| ss_cold | 128 | 96 | 96 | 96 | 95 | 1.20 V, 1.60 V |

Both are `make overload` at commit d6d7b9f, with the xhigh_po resonator, whole circuit with the extracted core (fingers merged). The peaks are the deck's `int1_max` and `int2_max`, over the overload and the 1.5 us after it. A count of 96 is the loop's +0.5 of full scale. Within 250 ns of the input's return (32 bits) both corners count 93 to 96 ones, and 1 us after it INT1 and INT2 swing as they do before the overload (within ±0.5 V). The bit pattern at ss_cold after the overload has the same groups of eight or nine ones that the wake bench shows there without one.

No overload reset is built, because the resonator decays by itself with the loop open and the loop recovered within 250 ns at both slow corners. The overload runs have not been repeated with the high_po resonator, whose lag lowers the open-loop damping.
