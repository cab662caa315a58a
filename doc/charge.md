# Feedback charge per window

The charge bench (`benches/charge.sp`, `make charge`) measures what each feedback window delivers to the integrators' virtual grounds, with the core as drawn and as drawn in the schematic. fp_phases makes the windows and comparator clocks from a 128 MHz clock pin, as in fp_top. fp_core drives its own fp_dacres legs into the real fp_int1 and fp_int2, each held at DC by a 1 H choke as in the int2step bench, with fp_input's pins at VCM, fp_refdiv and fp_bias. A zero-volt source in each of G1P, G1N, G2P and G2N between the core and its integrator reads the core's current.

The comparator inputs come from a source behind 300 Ohm in place of INT2's outputs. The input steps to ±50 mV 2 ns before each falling clock edge, so every comparator decides a chosen bit. Eight bits take every slice through both bits first. The 52 bits after them come in groups of four with two ones each, which keeps both integrators in range, and every path sees each pair of its own last two bits three times. INT2's outputs carry only their 12 fF wire estimates, since the comparators are not on them.

A window's charge is the differential charge (G1P less G1N, G2P less G2N) from the opening of its window line to the opening of the next, a full master period, so the switching edges of both handoffs fall inside. Positive charge is a 0 (straight steering). `scripts/charge.py` also fits each path's charges to the signed bits around the window:

| Term | Meaning |
|---|---|
| mean | charge with no bit, an offset |
| bit | the window's own bit |
| own_prev | the path's own last bit, four windows earlier |
| prev_slot | the loop's last bit, the window just before (another path) |
| next_edge | the next path's change of bit, decided during this window |
| bit_x_prev_slot | the window's bit times the loop's last bit, a transition-dependent error |

Only bit and prev_slot are linear in the bit stream as a filter. own_prev and next_edge are linear too, but would differ between paths. bit_x_prev_slot is the even-order ISI term.

## Results

Commit 3632815 (the drawing of faf9c78), ss_hot, no mismatch, reltol 3e-4 and trtol 7 as in the sine bench. Each run took about 2.5 to 3 minutes of CPU. The extracted view is `build/merged/fp_core.spice` from `make build`, the schematic view the same bench with `--schematic`.

Fitted terms for INT1 (fC, window charge 174.0 fC on average in the schematic view):

| Path | bit, extracted | bit, schematic | prev_slot, extracted | prev_slot, schematic | mean, extracted | mean, schematic |
|---|---|---|---|---|---|---|
| 0 | -167.204 | -173.594 | -11.818 | -7.434 | 0.369 | -0.021 |
| 1 | -167.197 | -173.591 | -10.891 | -6.529 | 0.358 | -0.022 |
| 2 | -167.964 | -174.328 | -11.393 | -7.005 | 0.243 | -0.154 |
| 3 | -168.140 | -174.509 | -11.845 | -7.457 | 0.364 | -0.030 |

Fitted terms for INT2 (fC, 49.5 fC on average):

| Path | bit, extracted | bit, schematic | prev_slot, extracted | prev_slot, schematic | mean, extracted | mean, schematic |
|---|---|---|---|---|---|---|
| 0 | -47.035 | -49.421 | -2.830 | -1.953 | -0.336 | -0.015 |
| 1 | -47.032 | -49.417 | -2.678 | -1.817 | -0.342 | -0.015 |
| 2 | -47.154 | -49.525 | -2.756 | -1.884 | -0.353 | -0.031 |
| 3 | -47.187 | -49.558 | -2.833 | -1.951 | -0.339 | -0.017 |

Differences of the other terms, extracted less schematic, largest over the four paths:

| Term | INT1 (fC) | INT1 (% of window) | INT2 (fC) | INT2 (% of window) |
|---|---|---|---|---|
| own_prev | 0.014 | 0.008 | 0.017 | 0.034 |
| next_edge | 0.026 | 0.015 | 0.017 | 0.034 |
| bit_x_prev_slot | 0.016 | 0.009 | 0.028 | 0.057 |
| bit, spread of the difference between paths | 0.030 | 0.017 | 0.015 | 0.029 |
| fit residual, rms | 0.268 / 0.253 | | 0.049 / 0.043 | |

Path 2's larger residual and its own_prev and next_edge terms of about -0.5 fC appear in both views alike, so they belong to the bit sequence and the integrators' state, not to the drawing. The same holds for the spread of the bit term between paths (0.55% in both views).

Mean charge for each path and pair of its own last two bits (previous bit first), INT1, in fC. These means also carry the loop's last bit, which the sequence does not balance within each pair, so the fit above separates the terms.

| Path | Pair | Extracted | Schematic | Difference | Share of window |
|---|---|---|---|---|---|
| 0 | 00 | 171.622 | 176.146 | -4.524 | -2.60% |
| 0 | 01 | -178.569 | -180.953 | +2.385 | +1.37% |
| 0 | 10 | 171.378 | 175.943 | -4.565 | -2.62% |
| 0 | 11 | -162.995 | -171.236 | +8.241 | +4.74% |
| 1 | 00 | 171.253 | 175.833 | -4.580 | -2.63% |
| 1 | 01 | -170.368 | -175.685 | +5.317 | +3.06% |
| 1 | 10 | 163.857 | 171.304 | -7.448 | -4.28% |
| 1 | 11 | -163.309 | -171.541 | +8.232 | +4.73% |
| 2 | 00 | 172.168 | 176.683 | -4.514 | -2.59% |
| 2 | 01 | -170.745 | -176.030 | +5.285 | +3.04% |
| 2 | 10 | 156.867 | 167.211 | -10.344 | -5.94% |
| 2 | 11 | -156.885 | -168.050 | +11.164 | +6.42% |
| 3 | 00 | 168.536 | 174.521 | -5.984 | -3.44% |
| 3 | 01 | -167.681 | -174.433 | +6.753 | +3.88% |
| 3 | 10 | 168.409 | 174.386 | -5.977 | -3.44% |
| 3 | 11 | -167.810 | -174.604 | +6.794 | +3.90% |

The same for INT2, in fC:

| Path | Pair | Extracted | Schematic | Difference | Share of window |
|---|---|---|---|---|---|
| 0 | 00 | 47.674 | 50.082 | -2.408 | -4.87% |
| 0 | 01 | -50.188 | -51.384 | +1.195 | +2.42% |
| 0 | 10 | 47.628 | 50.032 | -2.404 | -4.86% |
| 0 | 11 | -46.430 | -48.793 | +2.363 | +4.78% |
| 1 | 00 | 47.574 | 50.015 | -2.441 | -4.93% |
| 1 | 01 | -48.263 | -50.033 | +1.770 | +3.58% |
| 1 | 10 | 45.806 | 48.790 | -2.984 | -6.03% |
| 1 | 11 | -46.484 | -48.831 | +2.347 | +4.74% |
| 2 | 00 | 47.763 | 50.163 | -2.400 | -4.85% |
| 2 | 01 | -48.296 | -50.063 | +1.767 | +3.57% |
| 2 | 10 | 44.009 | 47.597 | -3.588 | -7.25% |
| 2 | 11 | -44.871 | -47.766 | +2.895 | +5.85% |
| 3 | 00 | 46.876 | 49.576 | -2.701 | -5.46% |
| 3 | 01 | -47.518 | -49.554 | +2.036 | +4.11% |
| 3 | 10 | 46.821 | 49.513 | -2.692 | -5.44% |
| 3 | 11 | -47.517 | -49.595 | +2.078 | +4.20% |

Charge outside the windows, from a window line's fall to the next one's rise, is 4.70 to 4.78 fC into INT1 and 1.32 fC into INT2 in both views, with the sign of the closing path's bit. It is the path's own current during the slice's turn-off delay. The extracted view adds at most 0.042 fC (0.024%) to INT1 and 0.005 fC to INT2.

Without the 1 TOhm node shunt that the schematic view needs to find its operating point, the extracted run (480 ns, same commit) gave the same window charges to the last printed digit.

## Where the difference comes from

The extracted window delivers 3.7% less charge of its own bit to INT1 (4.8% to INT2), and the window after it carries 2.5% (1.8%) more of that bit. Their sum, the charge a bit delivers in all, falls by only 1.1% for INT1 (181.0 to 179.0 fC) and 2.9% for INT2 (51.4 to 49.9 fC). The rest is a first difference of the bit stream: 4.4 fC into INT1 times the change of the signed bit (8.8 fC on a reversal), which the next window gives back.

During a window, INT1's virtual grounds stand about ±29 mV apart with the feedback current's sign (the OTA's input for 23.5 µA into 1.93 pF at ss_hot), and they swing through about 58 mV in the 4 ns after each reversal. Charge that goes onto the virtual-ground wiring during that swing does not reach C1 until the swing reverses. The extracted core puts 83 to 101 fF of wiring on each virtual ground (the met2 trunks run the full height of the core), and 28.8 fF between G1P and G1N, 27.2 fF between G2P and G2N and 24.6 fF between G1N and G2P. The schematic core has none. Comparing the two runs over time shows the extracted current falling behind by 5 to 6 fC during the 4 ns after each reversal, while the virtual grounds differ by only 3 mV, which moves the leg current by 0.25 µA. The switch timing moves little: both window edges reach the virtual grounds about 90 ps later in the extracted view, and the width between the half-current points is the same within 10 ps.

The extracted view also gives INT1 a bit-independent +0.39 fC a window (0.22%) and INT2 -0.32 fC (-0.65%), an offset of the loop.

## In-band effect

Only an error that is not a linear function of the bit stream, or that differs between paths, enters the band unshaped. Those terms differ between the views by at most 0.017% for INT1 and 0.06% for INT2, against the 0.06% sigma for which each Rdac1 leg is sized. A path mismatch m folds the quantisation noise around fs/4 and fs/2 into the band. With a second-order NTF, roughly 4% of the bit stream's power lies within 1 MHz of fs/4 and 8% within 1 MHz of fs/2. An estimate from these shares puts m = 0.017% at about -89 dB of a full-scale bit, 17 dB under the floor of the schematic core's 62.8 dB sine (-72 dB), and the transition term of 0.009%, spread over the whole band, lower still. To raise that floor by 5 dB, the added error would need m near 0.2%, ten times the measured difference. INT2's errors are further shaped by INT1.

So the steering's charge in the extracted core explains neither the 5 to 10 dB higher floor nor the odd harmonics of R4-15. What the drawing does change is linear: the first-difference term (8.8 fC into INT1 on a reversal) and the 1.1% and 2.9% lower total gains of the two feedback paths. These change the loop filter, as extra lag in INT1's feedback would, and ss_hot is the corner with the least loop margin (`doc/failures/loop-ss_hot-margin.md`). Whether they cost the 6.4 dB is not known yet.

## Comparator memory

The offset bench (`benches/offset.sp`) on the extracted core at ss_hot, commit faf9c78, no mismatch, gives 0.075 mV of offset and -0.25 mV of memory in every slice, the figures of R4-15. The charge bench's next_edge and own_prev terms show no charge from a comparator's change of bit above 0.03 fC in either view.

## Not run

- The charge bench at tt, ss_cold and ff_hot, and with mismatch samples.
- A tighter tolerance (reltol 1e-4) for either view.
- The model with the fitted terms. It has per-path Rdac errors and widths, but no first-difference term.
- The schematic-core sine with the extracted virtual-ground wiring added as lumped capacitors, which would show whether that wiring alone costs the 6.4 dB.
- Any change to `layout/fp_core.py`. The cause is not clear enough for a mend: shorter virtual-ground trunks, or G1N and G2P apart, are candidates once the sine above confirms the wiring.
