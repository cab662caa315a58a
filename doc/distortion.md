# Distortion sources of the loop

On the whole-circuit sine (`make sine`, -6 dBFS, 187.5 kHz) the third harmonic stands at -64.5 dBc at ss_cold (extracted core, reltol 3e-4), and the third and fifth at -68.6 and -70.7 dBc at ss_hot (schematic core, reltol 1e-4). The target is -72 dBc or less for both at every corner. We measured the block candidates one at a time with `benches/distortion.sp` and referred each to the loop input.

## Bench

The deck holds fp_input, both integrators, fp_bias, fp_refdiv, four fbswitch slices with their legs and four comparators in reset as INT2's load, with the wire estimates of fp_top and fp_core. Each integrator is closed at DC by a 1 H choke from VCM plus half its output difference, as in the stability bench, and is open from a few hertz up. All blocks are schematic. `make distortion` runs it at ss_cold and ss_hot and copies the post's figures to `build/distortion_<corner>.log`. No row reads it.

| Part | Circuit state | Figures |
|---|---|---|
| OTA against output level | DC sweep of the hold's offset, INT1 over ±0.6 V and INT2 over ±0.9 V differential | virtual-ground error against output level, incremental gain, fifth-order fit |
| Rin with its gates | DC sweep of the pins over ±0.6 V differential through 50 Ohm, virtual grounds held | Rin's current (from the chokes) against the voltage across it, the pins' own current |
| Legs of path 0 | window 0 held open, straight and crossed, both virtual grounds moved ±50 mV | each leg's bow against the virtual ground, straight against crossed |
| Window edges | regular patterns of eight windows at x = ±0.25, ±0.5, ±0.75, each bit changing half a period before its window, 250 ps gap, 100 ps edges | mean virtual-ground error of INT1 and INT2 over the eight windows, peaks, ripple |

The window patterns hold 4 + 4x crossed windows in eight, spread as a first-order modulator spreads them. Because the chokes are open in the transient, current sources at each virtual ground carry the pattern's mean leg current at the operating point and drop to zero 100 ps into the run. INT1 is started where the loop puts its mean (R2/Rdac2 times 0.6x), less the mean of its own ripple, so that the ripple is centred there. Two windows settle and the next eight are measured.

The post (`scripts/distortion.py`) refers every term to the input as follows:
- A virtual-ground error of INT1 adds to the input with weight 1 + Rin/Rdac1 while a leg is on and 1 during the gap, so it appears directly.
- A virtual-ground error of INT2 is referred to INT1's output with weight 1 + R2/Rdac2 while a leg is on, then divided by INT1's gain 1/(2 pi f Rin C1) at the harmonic's own frequency (3f0 = 562.5 kHz and 5f0), with Rin and C1 at the corner. This is 3 and 5 times less suppression than the gain at 187.5 kHz.
- For the OTAs against output level, the fitted error (less its linear part) is applied to the output waveforms of a behavioural loop at the corner's R and C (lead T/2, 250 ps gap, lags of 1.5 and 0.6 ns, 8192 periods, 12 whole cycles), and the 3f0 and 5f0 components of the result are read by projection.
- For Rin the odd fit of current against voltage gives the harmonics directly at 0.3 V differential amplitude.
- For the window edges, the odd part (x against -x) of the mean error is fitted exactly by e1 x + e3 x^3 + e5 x^5, and a sine of amplitude 0.5 gives HD3 from e3/4 + 5 e5/16 and HD5 from e5/16 (times 0.5^3 and 0.5^5), against 0.3 V.
- The legs carry a fixed 0.3 V, so their bow acts only on the in-band movement of the virtual ground (a quarter of the largest referred edge error, a side). The bow scaled to that movement is taken as an upper bound.

One run takes 85 to 96 s of one core a corner. The DC sweeps take most of it, because ngspice needs gmin stepping at every point of this deck.

## Results

Commit 5259954, schematic, `signoff sim signoff/fourpath.toml distortion --corner ss_cold --samples 0` and the same at ss_hot.

| Candidate | Figure | ss_cold | ss_hot |
|---|---|---|---|
| fp_ota1 in INT1 against output level | gain at 0, ±0.25, ±0.5 V | 27.7, 27.6, 27.3 dB | 29.8, 29.8, 27.9 dB |
| | error off a straight line over ±0.6 V | 0.12 mV | 0.65 mV |
| | HD3, HD5 in the loop | -104.0, -114.9 dBc | -100.9, -123.0 dBc |
| fp_ota in INT2 against output level | gain at 0 and ±0.8 V (fifth-order fit) | 49.9, 32.0 dB | 52.7, 21.1 dB |
| | error off a straight line over ±0.9 V | 2.3 mV | 7.8 mV |
| | HD3, HD5 in the loop | -119.5, -118.6 dBc | -126.7, -131.3 dBc |
| Rin with its gates | Rin | 16.70 kOhm | 24.05 kOhm |
| | third-order term, linearity over ±0.6 V | -4.6 ppm/V^2, 1.4 ppm of full scale | 19.6 ppm/V^2, 7.0 ppm of full scale |
| | HD3 | -140.3 dBc | -127.1 dBc |
| Legs of path 0 | bow over ±50 mV, Rdac1 legs | 166 and 232 ppm | 103 and 142 ppm |
| | straight against crossed | -1.4 ppm | 2.2 ppm |
| | HD3 bound | -114.4 dBc | -122.8 dBc |
| INT1 on window edges | mean referred error at x = 0.25, 0.5, 0.75 (odd part) | 4.62, 9.03, 12.79 mV | 3.44, 6.85, 10.10 mV |
| | e1, e3, e5 | 18.59, -1.65, -1.93 mV | 13.76, -0.08, -0.79 mV |
| | peak virtual-ground difference | -81.7 to +78.1 mV | -60.2 to +59.2 mV |
| | HD3, HD5 | -72.6, -98.0 dBc | -89.3, -105.8 dBc |
| INT2 on window edges | HD3, HD5 after INT1's gain (9.9 and 5.4 at 3f0) | -122.9, -120.0 dBc | -123.1, -121.3 dBc |

The dominant block term at both corners is INT1's virtual-ground error on the window edges. At ss_cold its odd part is 18.5 mV per unit of x at x = 0.25 and 17.1 mV at x = 0.75, so it bends by about 8% over the range, and that bend gives the third-order term. fp_ota1 then delivers up to 31 uA a side (Iin plus a 17.9 uA leg). At ss_hot the legs carry 12.4 uA, the bend is about 2%, and the term is 17 dB lower. Every other candidate lies at -100 dBc or below.

Notes on the figures:
- fp_ota1's gain with R2 as its load is only 28 to 30 dB in this DC hold, against 37 to 40 dB from the model bench's figure at 100 Hz. The error against output level is nevertheless straight to 0.1 to 0.7 mV over ±0.6 V, so the low gain costs gain error, not distortion.
- fp_ota loses gain quickly beyond ±0.6 V differential (21 dB at ±0.8 V at ss_hot, where one output sits near 0.16 V). The behavioural loop keeps INT2 within ±0.46 V at ss_cold and ±0.26 V at ss_hot at -6 dBFS, so this does not reach the tone. The larger swings seen after a DC input of +0.5 of full scale were not reproduced here.
- In ngspice the kit's res_high_po shows no voltage coefficient, so Rin is linear to a few ppm and its figures bound only the gates and the heads.
- At ss_hot one level of the Rin sweep (-0.4 V) settled 1 uA off the solution, with the pin and Rin currents apart by 1 uA at that point alone. The post leaves that pair out and names it (`rin_level_left_out_v`). The pins' own current at the other levels is 1.5 nA at most.
- The window-edge runs leave INT2 drifting by up to 4.4 V/us at ss_cold (1.2 V/us at ss_hot) and INT1 by up to 0.41 V/us, from the difference between the assumed and the real conduction of each window. Over the 62.5 ns measured this moves INT1 by about 26 mV. The even parts of INT1's error (-2.1 to -2.4 mV at ss_cold) are the bench's own offset and are left out by the odd fit.

## What the block terms do not explain

The largest block term, -72.6 dBc at ss_cold, is 8 dB below the -64.5 dBc of the whole-circuit run there, and at ss_hot the largest is -89.3 dBc against -68.6 dBc. So the block candidates named for R4-4 do not account for the measured harmonics at either corner, and we have not proposed a circuit change. The candidates left are:
- the simulator's tolerance on the whole circuit. R4-5 shows the SNDR moving by 18 dB from reltol 3e-3 to 1e-4 at ss_hot, and truncation error on C1 and C2 enters the loop unshaped. A harmonic of the tone from that error would not appear in a block run.
- dynamics that regular patterns leave out, such as the comparator's decision time against INT2's level near the sample, and a window's charge that depends on the previous bit through the interlock of fp_fbswitch.
- the drawn core at ss_cold, since the -64.5 dBc figure was made with the extracted core and every figure here is schematic.

The next step is a whole-circuit sine at ss_hot with the schematic core at reltol 1e-4 and 3e-5 (or a smaller largest step) to see whether HD3 moves with the tolerance. If it does, the harmonics are numerical. If it does not, the window charge should be measured against the previous bit and against INT2's level at the sample.

## The loop's own harmonics

After the block runs, the whole circuit was run at reltol 3e-4 with the extracted core at all four corners (commit 8c65741, `doc/sine.md`). The harmonics stand at -64.3 and -64.2 dBc at ss_hot, -64.8 and -75.6 dBc at ss_cold, -73.4 and -76.2 dBc at tt and -81.8 and -70.4 dBc at ff_hot. We then ran the real-number model, which is linear apart from its one-bit comparators and has no distortion term, on the same tone and record with each corner's nominal block values (`make model-sine`, schematic block runs). The 2^15-bit rows are `scripts/model.py --sndr --bits 32768 --near 187.5e3` on the same parameter files, without noise (`build/model_sine_CORNER.params`) and with the bench's noise term (the bench's own params.txt, seed 1):

| Corner, model run | SNDR | HD3 | HD5 |
|---|---|---|---|
| ss_hot, no noise, 2048 bits | 62.79 dB | -67.2 dBc | -68.7 dBc |
| ss_hot, no noise, 2^15 bits | 62.26 dB | -68.0 dBc | -66.9 dBc |
| ss_hot, noise from `.noise`, 2^15 bits | 62.12 dB | -67.7 dBc | -67.2 dBc |
| ss_cold, no noise, 2048 bits | 64.87 dB | -84.1 dBc | -68.0 dBc |
| tt, no noise, 2048 bits | 71.19 dB | -80.1 dBc | -79.3 dBc |
| tt, noise, 2^15 bits | 68.01 dB | -83.6 dBc | -76.5 dBc |
| ff_hot, no noise, 2048 bits | 68.10 dB | -81.2 dBc | -72.1 dBc |

The 2^15-bit runs use the same 187.5 kHz tone, which falls on a whole bin there too. At ss_hot the model's harmonics stay within 1 dB between the short and the long record and with the input noise on, so they are not idle tones of a noise-free record but a property of the loop at that corner: the comparator's effective gain follows the signal where the loop has the least margin (RC 1.33, `doc/failures/loop-ss_hot-margin.md`). The transistors add 3 to 5 dB to them at ss_hot, which is of the size of the block terms above, the reltol error of R4-5 and the drawn core's charge terms (`doc/charge.md`) taken together, although we have not separated them.

So the harmonics of R4-4 at ss_hot come mostly from the loop's dynamics and must be cut there, with the loop's margin at high RC, and a more linear block alone would not reach -72 dBc. At ss_cold the model's HD5 (-68.0 dBc) is close to the transistors' but its HD3 is 19 dB lower, so the transistors' -64.8 dBc HD3 there is not explained yet. The INT1 window-edge term (-72.6 dBc) is the largest block term at that corner.

## Not run

- tt and ff_hot. The bench runs at any corner, but the harmonics stand highest at the two slow corners.
- Mismatch samples.
- The extracted core. The bench includes the schematic slices, as the int2step bench does.
- Any change to a cell. No block source is large enough to explain the harmonics, so the stability and int2step benches were not rerun.
