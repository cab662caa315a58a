# fp_int2: recentring C2 took INT2 below 60 deg at ss_cold

Centring the loop's capacitors for RC 0.9 of nominal raised C2 from 0.476 pF to 0.556 pF. With INT2's first rebuilt OTA, the stability bench at ss_cold then gave 59.8 deg of differential phase margin, against 60.3 deg before the change and the 60 deg row (schematic `signoff sim`). The int2step share at ss_hot rose from 87.8% to 88.3% with the larger C2.

Keeping C2 at 0.476 pF and centring only C1 was weighed with the bitstream function of `scripts/loopcalc.py`, given values with C2 held at the old centring, which gave about 2.7 dB less at RC 0.73 (63.7 against 66.4 dB, averages over three tones near 100 kHz, 16384 bits, lags of 2.5 and 1.3 ns). We kept the uniform centring and took the margin back in the OTA. The second OTA attempt (lighter folding node, CMFB references without drops) with the larger C2 gives 61.0 deg at ss_cold and a share of 91.1% at ss_hot.
