# Sine runs on the whole circuit

The DC rows show that the loop settles to the right ones density, but not that it follows a moving input with the noise shaping that the coefficients promise. `make sine CORNER=name` runs the whole circuit (schematic, no noise) with a -6 dBFS, 187.5 kHz sine from EN rising and scores the 2048 bits after 1.5 us with `scripts/sndr.py`. The tone makes three whole cycles in the record, so a Hann window puts it in three bins, and the band is the 16 bins up to 1 MHz. About 17.6 us of the whole circuit takes close to two hours of one core, so the runs stay outside the sign-off.

`make sine-fine CORNER=name` runs the same tone at reltol 1e-4 (`benches/sine_fine.sp`), for the second tolerance of a recorded run. Both decks share `benches/sine_rig.inc` and differ only in their tolerances, and each corner's run has its own folder (`build/signoff/fourpath.sine.CORNER` and `fourpath.sine_fine.CORNER`), so several corners can run side by side from one checkout.

The targets are at least 64 dB at tt and at least 62 dB at ss_hot and ss_cold. The same scoring of the plan's NTF as an ideal loop gives 67.6 dB.

## Results

| Design | tt | ss_hot | ss_cold |
|---|---|---|---|
| First circuit, commit c64849b | 59.4 dB | not run | 43.4 dB |
| Fast INT2 (first attempt), lead near T/2, centre 0.9, commit aca451f | stopped | stopped | 62.5 dB |
| Fast INT2 (second attempt), C2 centred for RC 0.9, commit 00c98b7 | 67.06 dB | 59.44 dB | not run |
| Same loop, extracted core, commit 1930bbd, reltol=1e-3 | 66.11 dB | 57.96 dB | 61.67 dB |
| Same loop, schematic core, commit 1930bbd, reltol=1e-3 | not run | 60.80 dB | not run |
| Same loop, schematic core, commit 1930bbd, reltol=3e-4 | not run | 62.83 dB | not run |

Each figure is one `make sine` run of the schematic at that commit (`signoff sim` of the sine bench, KLU and a 1 ns largest step). The first circuit at ss_hot was not run, to spare a core for the design work. At commit aca451f the tt and ss_hot runs were stopped part way, to leave the machine to the clean-clone sign-off run. That commit has INT2's first OTA attempt (87.8% step share at ss_hot) and the comparator clock delay before it was shortened for the trimmed fp_fbswitch (lead 3.76 to 3.88 ns).

At commit 00c98b7 the tt run meets its target. The ss_hot run misses by 2.6 dB, and is also 1 dB below the first circuit's 60.4 dB there, where the behavioural loop below expects 65.8 dB at RC 1.33. What ss_hot adds beyond its RC (the OTAs' lower gain and bandwidth at 105 C, the slow comparators) has not been separated yet. These runs used the schematic core and the default tolerances, before the whole-circuit decks took reltol=3e-3 and trtol=14.

The rows of commit 1930bbd are the same loop as 00c98b7 with the changes since (the ff_hot and cost work on fp_phases and fp_fbswitch, and the drawn core), run at ngspice's default tolerances, which the sine deck now sets again after the rig (`doc/failures/whole-circuit-tolerance-floor.md`). With the rig's reltol=3e-3 and trtol=14 the same runs gave 50.56 dB at tt and 44.40 dB at ss_hot, from a numerical floor. At ss_hot the extracted core gives 2.8 dB less than the schematic. Its spectrum (commit 1930bbd, extracted) holds the third and fifth harmonics of the tone at -72 dBFS each (bins 9 and 15), where tt has -90 and -81 dBFS, and its noise from 0.5 to 1 MHz lies about 10 dB above tt's. Without the two harmonics its noise alone would give about 59 dB, so the odd-order distortion at ss_hot is one part of the shortfall and weaker shaping the other; their causes have not been separated. The ss_hot rows are measurements of the second attempt's loop, not new attempts.

ngspice's default reltol of 1e-3 is itself not tight enough for this figure. The same schematic run at ss_hot gave 62.83 dB at reltol=3e-4, against 60.80 dB at 1e-3, and the sine deck now runs at 3e-4. All the earlier rows of the table were run at 1e-3 and may read low by as much. The ss_cold figure with the extracted core (61.67 dB, commit e37c498, reltol=1e-3, 5,609 s of CPU) is 0.33 dB short of its target at a tolerance that reads low. The extracted core at 3e-4 at every corner follows below. Whether 3e-4 is tight enough is not settled, because no run at 1e-4 has been made with this loop.

## Extracted core at reltol 3e-4

Each row is one `make sine CORNER=name` at commit 8c65741 (`signoff sim ... sine --corner name --samples 0`), with the extracted core with fingers merged (`build/merged/fp_core.spice`), noise-free, reltol 3e-4. The four ran side by side, beside two block benches, on the 8-core machine. The harmonics are the power of the three Hann bins about 3f0 and 5f0 against the tone's three bins (`scripts/sndr.py` on each run's bits.txt). The column without them leaves those six bins out of the noise and scales the other six counted bins to the whole band, a sum made by hand from the same spectrum.

| Corner | SNDR | HD3 | HD5 | Without HD3 and HD5 | CPU |
|---|---|---|---|---|---|
| tt | 69.02 dB | -73.4 dBc | -76.2 dBc | 71.9 dB | 5,872 s |
| ss_hot | 59.80 dB | -64.3 dBc | -64.2 dBc | 70.5 dB | 5,483 s |
| ss_cold | 62.64 dB | -64.8 dBc | -75.6 dBc | 69.1 dB | 6,488 s |
| ff_hot | 67.15 dB | -81.8 dBc | -70.4 dBc | 69.0 dB | 5,537 s |

tt and ss_cold meet their targets of 64 and 62 dB, and ss_hot misses its 62 dB by 2.2 dB. At ss_hot and ss_cold the harmonics set the figure, and without them every corner would lie between 69 and 72 dB.

`make model-sine` runs the real-number model on the same tone and record with the nominal block values of each corner: the model bench at `--samples 0` (schematic block runs), then `scripts/model.py` with the noise term set to zero on 2048 bits after 1.5 us, scored as the sine bench scores. The model figures below are from the commit that added the target, and the transistor figures are the table's above. The harmonics of both come from `scripts/sndr.py`, which now prints them.

| Corner | Model | Transistors | Transistors less model | Model HD3 | Model HD5 |
|---|---|---|---|---|---|
| tt | 71.19 dB | 69.02 dB | -2.17 dB | -80.1 dBc | -79.3 dBc |
| ss_hot | 62.79 dB | 59.80 dB | -2.99 dB | -67.2 dBc | -68.7 dBc |
| ss_cold | 64.87 dB | 62.64 dB | -2.23 dB | -84.1 dBc | -68.0 dBc |
| ff_hot | 68.10 dB | 67.15 dB | -0.95 dB | -81.2 dBc | -72.1 dBc |

The model stands within the aim of 2 dB at ff_hot only. Note that the model has no distortion term, and still shows third and fifth harmonics at ss_hot within 3 to 5 dB of the transistors' (`doc/distortion.md`). The transistor figures are at reltol 3e-4, which read 1 to 1.5 dB low on the schematic core at ss_hot (R4-5), and none has been repeated at 1e-4 yet.

## With the resonator at reltol 3e-4

The resonator (`doc/resonator.md`) and the capacitors centred for RC 0.95 are the first design attempt against the harmonics. These runs had the first resonator, of res_xhigh_po; the present one is res_high_po with more lag (`doc/failures/resonator-xhigh_po-overflow.md`), and the sines have not been repeated with it. Each row is one `make sine CORNER=name` at commit b2f7c4b, extracted core with fingers merged, noise-free, reltol 3e-4, and the schematic-core row is the same bench with `--schematic`. The five ran side by side with two overload runs and the model bench's mismatch draws on the 8-core machine, each taking about 100 minutes of one core. The model column is `scripts/model.py` on each corner's nominal block values from the model bench at the same commit (`--samples 0`, noise set to zero), on the same tone and 2048-bit record.

| Corner | Transistors | HD3 | HD5 | Model | Transistors less model | Model HD3, HD5 |
|---|---|---|---|---|---|---|
| tt | 71.45 dB | -77.2 dBc | -80.3 dBc | 71.19 dB | +0.26 dB | -87.1, -74.2 dBc |
| ss_hot | 62.73 dB | -72.4 dBc | -64.9 dBc | 67.65 dB | -4.92 dB | -74.1, -72.2 dBc |
| ss_cold | 62.94 dB | -67.9 dBc | -73.7 dBc | 69.33 dB | -6.39 dB | -75.3, -75.5 dBc |
| ff_hot | 74.68 dB | -84.2 dBc | -83.0 dBc | 73.31 dB | +1.37 dB | -79.7, -82.8 dBc |
| ss_hot, schematic core | 64.87 dB | -75.6 dBc | -68.3 dBc | | | |

Against commit 8c65741 every corner gains: tt by 2.4 dB, ss_hot by 2.9 dB, ss_cold by 0.3 dB and ff_hot by 7.5 dB. tt, ss_hot and ss_cold meet their targets of 64, 62 and 62 dB at this tolerance. The loop's own harmonics, which set ss_hot before, have fallen on the model to -74 and -72 dBc there, and tt and ff_hot are within 1.4 dB of the model. Two corners still miss the -72 dBc aim on the transistors: ss_hot's fifth harmonic (-64.9 dBc) and ss_cold's third (-67.9 dBc), 7 to 9 dB above the model's. Those are the terms the model lacks (block distortion, the drawn core's charge per window and the simulator's tolerance), and they set the 4.9 and 6.4 dB between model and transistors at the two slow corners.

The drawn core costs 2.14 dB at ss_hot against the schematic core at the same tolerance and commit (62.73 against 64.87 dB), down from 6.4 dB before, but still outside 1 dB. Most of it is the fifth harmonic (-64.9 against -68.3 dBc).

No run at reltol 1e-4 has finished on this design. One was started at ss_hot and stopped after 11 minutes of CPU, because at about three times the CPU of a 3e-4 run it could not end within the session beside the other runs.

## Behavioural loop

`scripts/loopcalc.py` simulates the loop with the components' loop values, each integrator behind a first-order lag, and the comparator clock lead. It has no noise and no mismatch. The figures below are its output for the commands shown, with INT1's lag at 2.5 ns throughout.

| Case | RC 0.73 | RC 1.0 | RC 1.33 |
|---|---|---|---|
| First circuit: INT2 lag 4 ns, lead 4.6 ns, centre 1.05, 2048 bits at 187.5 kHz | 25.8 dB | 53.4 dB | 62.6 dB |
| INT2 lag 1.3 ns, lead T/2, centre 1.05, 16384 bits near 100 kHz | 58.8 dB | 72.3 dB | 66.6 dB |
| INT2 lag 1.3 ns, lead T/2, centre 0.9, 16384 bits near 100 kHz | 66.1 dB | 67.5 dB | 65.8 dB |
| INT2 lag 1.3 ns, lead T/2, centre 0.9, 2048 bits at 187.5 kHz | 64.7 dB | 71.5 dB | 65.8 dB |

The first row follows the pattern of the transistor runs. With a fast INT2 and the right lead the loop is still closest to instability at the lowest RC, so the capacitors are now sized for RC 0.9 of nominal (C1 = 1.933 pF, C2 = 0.556 pF).

    python3 scripts/loopcalc.py --rc 0.73 1.0 1.33 --centre 0.9 --tau1 2.5e-9 --tau2 1.3e-9
