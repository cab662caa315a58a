# Cost of a whole-circuit run

The whole-circuit benches (wake, density, testmode, powerdown and sine) simulate fp_top on transistors through `benches/top_rig.inc`. About 710 MOSFETs are evaluated at every Newton iteration: 372 in fp_core, 210 in fp_phases and the rest in the integrators, bias and input. In a 400 ns copy of the density deck at tt, the device loads took three quarters of the analysis time, the KLU factorisation an eighth and the solve a thirtieth. Parsing and expanding the kit's model files cost a fixed 22 s or so per run.

The time points are not spread evenly. Most fall in the 2 ns after each master clock edge, where the clock buffers, counter, decoder, retiming latches, window drivers, comparator clock delay and comparators switch one after another, with steps of 20 ps to 50 ps. A run's cost therefore follows the number of time points and Newton iterations rather than the length of the quiet stretches, which the 1 ns largest step already crosses in one or two steps.

## Settings

We now run the whole-circuit benches with `reltol=3e-3` and `trtol=14`, set once in `benches/top_rig.inc`. trtol scales the truncation error allowed at each step, and reltol both the truncation error of the large charges and the Newton convergence test. Together they cut the time points of the 400 ns copy by 2.9 times and the iterations by 2.5 times, and almost all of the rejected steps go.

The testmode deck has XSPICE logic, for which ngspice drops trtol to 1 unless xtrtol is set. xtrtol now comes from the rig as well, equal to trtol, in place of the deck's own `xtrtol=7`. The powerdown deck keeps the defaults (see below).

## Results

Whole density runs, `signoff sim signoff/fourpath.toml density --corner tt --samples 0 --at level=0.5`, schematic, timed with `/usr/bin/time` on the 8-core machine while other long runs were on it:

| Run | Commit | Settings | CPU (s) | Ones in 192 | idd_ua |
|---|---|---|---|---|---|
| Before, first | 00c98b7 | KLU, 1 ns largest step | 1396 | 143 | 2267.9 |
| Trial | a7b4f3f with reltol=2e-3 | reltol=2e-3, trtol=14 | 557 | 143 | 2272.5 |
| After, first | a7b4f3f | reltol=3e-3, trtol=14 | 471 | 143 | 2278.9 |
| Before, second | 00c98b7 | KLU, 1 ns largest step | 1102 | 143 | 2267.9 |
| After, second | a7b4f3f | reltol=3e-3, trtol=14 | 449 | 143 | 2278.9 |

The two second runs started together and give 2.45 times. The first pair ran one after the other and gives 2.96 times, and all four together give 2.7 times. The supply current reads 0.5% higher with the new settings (0.2% at reltol=2e-3), far inside any row that uses it.

The wake and testmode benches (`--samples 0`, schematic, tt) agree as well:

| Bench | Commit | CPU (s) | Figures |
|---|---|---|---|
| wake | 00c98b7 | 859 | ones 95, ones_500ns 95, power_mw 4.0816 |
| wake | a7b4f3f | 388 | ones 95, ones_500ns 95, power_mw 4.1025 |
| testmode | 00c98b7 | 924 | count 64, pass 1, int1_mv -0.06 |
| testmode | a7b4f3f | 407 | count 64, pass 1, int1_mv 0.63 |

These pairs did not start together, so their ratios of 2.2 and 2.3 times are rougher than the density pair's. testmode ran at trtol=7 before and 14 after, as the log's override line shows. Its int1_mv moved by 0.7 mV, against the 2.4 mV and 4.1 mV of the two mismatch samples of the clean-clone run of commit d5de195 (tt, schematic), so it still tells samples apart.

## Power-down bench

The powerdown bench at ff_hot read 0.819 uA with the new settings against 0.790 uA at 00c98b7 (schematic), and its early window read 0.842 uA where it had matched the late one. The figure is far below its 10 uA row, but the error is in the leakage that the bench exists to measure, and the bench is cheap (109 s against 94 s). Its deck therefore sets the default reltol and trtol again after the rig, which gives back 0.790 uA and 0.790 uA for the two windows, as before.

## Trials

Each trial is the tt density deck of commit 00c98b7, schematic, cut to 400 ns, with `rusage all`. The bits are the 42 from 10 ns after EN rising, o1 is INT1's differential output at 399 ns. The CPU seconds moved by up to 40% from run to run of the same deck as the load on the machine changed, so the iteration count is the figure to compare.

| Trial | Iterations | Time points | Rejected | CPU (s) | o1 (mV) | Ones in 42 | Bits as before |
|---|---|---|---|---|---|---|---|
| As committed | 30074 | 7203 | 1480 | 164 to 234 | 112.9 | 34 | yes |
| bypass=1 | 29981 | 7189 | 1481 | 205 | 116.2 | 34 | yes |
| trtol=14 | 22114 | 5024 | 896 | 150 | 113.3 | 34 | yes |
| reltol=2e-3 | 21680 | 4989 | 874 | 110 | 112.6 | 34 | yes |
| chgtol=3e-14 | 25518 | 5743 | 1306 | 130 | 109.7 | 34 | no |
| chgtol=1e-13 | 16454 | 3373 | 544 | 112 | 109.7 | 34 | no |
| reltol=2e-3, trtol=14 | 14674 | 3023 | 246 | 117 | 112.9 | 34 | no |
| reltol=2e-3, trtol=14, bypass=1 | 14621 | 3017 | 238 | 92 | 115.4 | 34 | no |
| reltol=2e-3, trtol=20 | 13029 | 2546 | 127 | 90 | 299.3 | 34 | no |
| reltol=3e-3, trtol=14 | 12221 | 2434 | 103 | 62 | 130.9 | 34 | no |
| reltol=3e-3, trtol=14, rshunt=1e12 | 12193 | 2421 | 93 | 52 | 182.8 | 35 | no |
| reltol=3e-3, trtol=14, gmin=1e-11 | 12136 | 2431 | 102 | 48 | 129.0 | 34 | no |

A loop of this kind takes a different but equally valid path after a small disturbance, so the bit pattern of the short copies parts from the committed run's after about 20 bits once the step changes, while the count holds. o1 at one instant then differs by tens of millivolts and says nothing. It is a fair comparison only between trials with the same bits, and the ones count of a whole run is the figure that settles a change.

## What did not work

- Device bypass (`bypass=1`) saved a sixth of the load time but moved INT1's output by 2.4 mV to 3.3 mV with the bit pattern unchanged, a drift that the tolerance changes did not show. We left it off.
- chgtol=1e-13 cut the iterations by 1.8 times on its own, but its floor of 100 fC is above the whole charge of a small logic node (10 fF at 1.8 V holds 18 fC), and it was not run whole. We left it at its default.
- rshunt and a larger gmin left the iteration count where it was, at about five a time point.
- abstol and vntol changed nothing, and Gear integration was slower, in earlier trials.
- The benches already save only the vectors that their measures and the bits writer read.
- fp_phases has no stage without a job. Each buffer pair, the decoder drivers, the latch clears and the comparator clock delay answer one of the failures in `doc/failures/`, and all 210 devices are at most 30% of the loads, so we left the cell as it is.
- The kit's model files are read whole by the sign-off header, so the fixed parse time stays.

## Extracted core

Magic lists every finger of the drawn core as a transistor of its own, 660 in all where the schematic has 372. `make build` therefore extracts the core (`signoff extract signoff/core.toml fp_core`) and passes the netlist through `scripts/merge_fingers.py`, which writes `build/merged/fp_core.spice` with 364 transistors. `signoff/fourpath.toml` names that file as the core's `extracted` netlist, so the whole-circuit benches, the comparator bench and the offset bench run it. `signoff/core.toml` still signs off the drawn core on Magic's own netlist.

Fingers are merged when they have the same model, L, finger width, gate and bulk, and the same two source and drain nets in either order. The merged device keeps the finger width and gets `m=N mult=N`. Its junction areas and perimeters are summed side by side, with a reversed finger's source counted on the drain side, and each copy carries the mean because m multiplies them too. Every capacitor, the port order and the net names are kept, so the netlist holds all 2685 fF of Magic's wiring. Before each run signoff compares the netlist with the schematic (netgen: 402 devices on each side, circuits match uniquely) and checks it against Magic's capacitance. A netlist that fails is refused with "is not an extraction of this cell", and the row is not measured. We saw this for one merged device with a copy too few ("XSW3/Xstr/Xnc is nfet_01v8 W=24 L=0.25 in the schematic and W=16 L=0.25 in the layout") and for a netlist with three quarters of the capacitors dropped (504.5 fF against 2685 fF).

### Why m and mult

The kit's transistors (`libs.tech/combined`) take the total width as w, and ngspice bins them on w/nf under `ngbehavior=hsa`. Each corner's threshold shift, however, is scaled by terms in 1/w and 1/(w l) of the instance's own w, and the threshold mismatch is drawn once for each instance, with a sigma over sqrt(l w mult). A device of two 1 um fingers (nfet_01v8, L 0.25 um, VGS 0.9 V, VDS 1.8 V, 100 C, the kit's tt, ss and ff sections in ngspice) gave these drain currents:

| Form | tt (uA) | ss (uA) | ff (uA) |
|---|---|---|---|
| Two fingers | 58.0214 | 45.0300 | 73.9363 |
| w=1 m=2 mult=2 | 58.0214 | 45.0300 | 73.9363 |
| w=2 nf=2 | 58.0214 | 46.6540 | 71.7219 |
| w=1 nf=2 | 45.0480 | 34.5721 | 57.5215 |

The form with nf and the total width bins correctly but moves the slow and fast corners by 3%, because the shift is then scaled for a 2 um device. m repeats the finger exactly, and mult=N gives the one draw the sigma of the whole area. In 150 instances each at tt_mm (VGS 0.6 V, near threshold), four separate 1 um fingers in parallel spread by 13.3% of their current (one sigma), one m=4 mult=4 device by 14.0% and a single finger by 29.5%. Two 8 um fingers with unequal drain areas, one of them reversed, and their merged device gave the same drain capacitance to 1 part in 10^9 in an AC run at ss.

Mismatch samples now draw 364 devices where Magic's netlist drew 660, so a sample of the merged core is not the same sample of Magic's, although the spread should be the same. The offsets in `doc/comparator_offsets_tt.csv` and `doc/fp_core.md` come from Magic's netlist.

### Runs

Each run is `signoff sim` at commit 051ac8c with `--samples 0`. The runs of Magic's netlist used the same configuration with the `extracted` key taken out of the fp_core [[cell]]. CPU is user plus system time from `/usr/bin/time` for the whole command, on the 8-core machine with other runs on it (load 5 to 10).

| Bench | Corner, level | Core netlist | CPU (s) | Figures |
|---|---|---|---|---|
| density, first pair | tt, +0.5 | Magic's, 660 transistors | 382 | 142 ones, idd_ua 2327.2 |
| density, first pair | tt, +0.5 | merged, 364 transistors | 268 | 142 ones, idd_ua 2326.5 |
| density, second pair | tt, +0.5 | Magic's | 341 | 142 ones, idd_ua 2327.2 |
| density, second pair | tt, +0.5 | merged | 215 | 142 ones, idd_ua 2326.5 |
| density | ss_cold, -0.5 | Magic's | 292 | 50 ones, idd_ua 1910.5, error_pct 1.04 |
| density | ss_cold, -0.5 | merged | 204 | 49 ones, idd_ua 1908.0, error_pct 0.52 |
| comparator | ss_hot | Magic's | 40 | delay_ns 2.432 (2.43197) |
| comparator | ss_hot | merged | 21 | delay_ns 2.432 (2.43197) |
| testmode | tt | Magic's | 284 | count 64, pass 1, int1_mv 3.34 |
| testmode | tt | merged | 193 | count 64, pass 1, int1_mv 4.04 |
| powerdown | ff_hot | Magic's | 68 | idd_ua 0.7924, idd_early_ua 0.7926 |
| powerdown | ff_hot | merged | 48 | idd_ua 0.7924, idd_early_ua 0.7926 |
| wake | tt | Magic's | 289 | ones 94, ones_500ns 95, power_mw 4.187 |
| wake | tt | merged | 179 | ones 95, ones_500ns 95, power_mw 4.1851 |

The runs of each pair started together, except the two wake runs, which ran beside the powerdown pair and the testmode pair. The merged core cut the density runs by 30%, 37% and 30%, testmode by 32% and powerdown by 30%, and halved the short comparator bench. The ones counts stay within one bit, the comparator delay and the power-down current are unchanged, and testmode's int1_mv moved by 0.7 mV, against the 2.4 mV and 4.1 mV of the two mismatch samples in the clean-clone run of commit d5de195 (tt, schematic). A first ss_cold run of each netlist, not started together, gave the same figures (246 s and 339 s). The earlier trial at commit 1930bbd, with a merged copy made by hand, took 206 s against 275 s at tt (schematic core 174 s).

Merging in the netlist leaves the drawing as it is. Wider drawn fingers would save as much, but they would add drain junction to the comparator's regeneration nodes, where `core_delay` has 3% of margin, and to the switch slices' legs and virtual grounds.

The clean-clone `.ci/run` of commit e8c29ad ran every whole-circuit bench at every corner, level and sample with the merged core and met every row with the figures of the README. With the model bench (about 90 s a run, 24 runs with its planted fault) the whole run took 12,031 s of CPU, 200.5 core-minutes, alone on the 8-core machine.

The clean-clone `.ci/run` of commit 0a2c41b, with the phases deck at reltol 3e-4, passed (SIGNOFF OPEN, every row but the pending ones met) but ran beside nine other simulations on the same eight cores, with the load average at 15 to 19. It took 16,310 s of CPU (271.8 core-minutes) and 78.5 minutes of wall time. The CPU time of the same work grows on a loaded machine, so this run does not measure the budget, and it is recorded only as a green run.

The clean-clone run of commit fe2fa94 (xhigh_po resonator), alone, took 12,664 s of CPU (211.1 core-minutes) and failed on the resonator's overflow (`doc/failures/resonator-xhigh_po-overflow.md`). The 19.4 core-minutes between this run and the next come from the xhigh_po behavioural body in every whole-circuit run, the only change between them that the runs simulate. The run of commit f9a323c, with the resonator in res_high_po, alone, took 11,503 s of CPU (191.7 core-minutes) and 34 minutes of wall time, and failed only on one model bench sample's false operating point (`doc/failures/model-loop-false-operating-point.md`).

## Fidelity

The loose settings are not free for every figure. Their Newton and truncation errors leave a little charge in the integrating capacitors at every step, which the loop sees as a white input that it does not shape. A DC count averages it out, but a sine's in-band spectrum does not: at commit 1930bbd the sine bench gave 50.56 dB at tt with these settings against 66.11 dB with the defaults (extracted core), and 44.40 dB against 57.96 dB at ss_hot. The sine deck therefore sets the defaults again, and runs outside the sign-off (`doc/failures/whole-circuit-tolerance-floor.md`, which also holds the runs of reltol and trtol in between). The density bench at -0.5 of full scale gave the same 50 ones at ss_cold with both settings, and 48 against 49 ones at ss_hot.

## Open

Only tt was run whole with the new settings, and density only at level 0.5. The other corners and levels of density_error, and the mismatch samples, are still to be run.

## The model bench's phases deck

The model bench runs 24 times in a sign-off (four corners, three samples, and again for the Rz fault), and its phases deck (`benches/model_phases.sp`) was the dearest of its three decks. It now runs at reltol 3e-4 with trtol 1, where it had the phases bench's 1e-4. The decks were run by hand on copies of the clean-clone run folders of commit e8c29ad (schematic blocks), six at a time beside two sine runs:

| trtol, reltol | CPU at tt (s) | Widths about the mean at tt (ps) | Widths about the mean at ss_hot sample 3 (ps) |
|---|---|---|---|
| 1, 1e-4 (before) | 50.9 | -0.78, -1.82, 1.13, 1.45 | 2.41, 2.44, -0.02, -4.82 |
| 1, 3e-4 (now) | 31.4 | -0.85, -1.73, 1.14, 1.45 | 2.36, 2.56, -0.09, -4.82 |
| 2, 2e-4 | 37.3 | -0.92, -1.84, 1.16, 1.60 | not run |
| 3, 1e-4 | 39.4 | -0.85, -1.74, 1.13, 1.47 | not run |
| 3, 3e-4 | 26.1 | -0.85, -1.76, 1.07, 1.55 | 2.30, 2.62, -0.01, -4.91 |
| 7, 1e-4 | 32.0 | -0.80, -1.82, 0.99, 1.62 | 2.34, 2.46, 0.10, -4.91 |
| 7, 3e-4 | not timed with these | -0.28, -2.25, 1.07, 1.44 | 3.32, 2.16, -1.36, -4.13 |
| 1, 1e-3 | not timed with these | -0.86, -1.78, 1.46, 1.19 | 2.43, 2.42, 0.14, -5.00 |

The CPU column comes from one batch of six tt runs started together; the other rows ran in batches of their own. In a batch of twelve, 1, 1e-3 took 26 s where 1, 1e-4 took 59 s, and in a batch of six 7, 3e-4 took 19 s where 7, 1e-4 took 31 s. At 1, 3e-4 each width about the four-path mean moved by at most 0.09 ps at tt and 0.12 ps at ss_hot, the gap by 0.2 ps and the clock leads by at most 0.5 ps, for 38% less CPU. The comparator deck stays at 1e-4: at 3e-4 its offsets moved by 0.5 mV and its regeneration times by up to a third.

`signoff sim signoff/fourpath.toml model --corner tt` and `--corner ss_hot` with the change (schematic blocks, with two sine runs on the machine) gave:

| Corner | Sample 1 | Sample 2 | Sample 3 | CPU a run |
|---|---|---|---|---|
| tt, before (clean clone of e8c29ad) | 66.75 dB | 66.60 dB | 65.79 dB | |
| tt, now | 66.70 dB | 66.42 dB | 66.61 dB | 113 s |
| ss_hot, before (clean clone of e8c29ad) | 63.66 dB | 62.56 dB | 62.14 dB | |
| ss_hot, now | 62.77 dB | 63.39 dB | 62.22 dB | 96 s |

The figures move within the scatter of about 1 dB that a single tone shows for small changes of the block values (doc/model.md).
