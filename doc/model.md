# Real-number model of the loop

`model/fp_model.sv` is a real-number model of the loop for Icarus, and the `model` bench of `signoff/fourpath.toml` gives it the values of the blocks at the corner and mismatch sample that it runs at. The `sndr` row is signed on it.

## Equations

The model steps the differential loop at T/32 with forward Euler. All quantities are differential voltages and per-side resistors and capacitors.

- INT1 integrates `i1 = (vin - vx1)/Rin - s (b vref + vx1)/Rdac1[k]` on C1, where `vx1 = v1/A1` is the virtual ground that the OTA's finite gain leaves, b is the fed-back bit (+1 or -1), k the path whose window is open and s the share of the step in which the window conducts.
- INT1's output is `u1 = (vc1 + Rs1 i1)/(1 + 1/A1)` through a first-order lag tau1. Rs1 is the series term that an integrator with a finite-gm OTA shows in its step response (about -1/gm, so negative).
- The resonator adds `-(v2 + vx1)/Rres` to i1, the current of INT2's output into INT1's virtual ground with the legs' sign. `rres_kohm 0` leaves it out. The resonator's lag from its spread capacitance (4 to 8.5 deg at 600 kHz, printed by the bench) is left out.
- INT2 integrates `i2 = (v1 - vx2)/R2 - s (b vref + vx2)/Rdac2[k]` on C2. Its output is `u2 = (vc2 + Rz iz)/(1 + 1/A2)` through a lag tau2, where iz is i2 through a lag tauz, the Rz Cz corner of the series zero.
- Window k conducts in the master periods n with n mod 4 = k, from the start of the period to `T - gap + width[k]`.
- Comparator k samples v2 a lead[k] before window k opens. Its decision takes `delay[k] + regen[k] ln(1 mV/|v2 - offset[k]|)`. A decision that is not ready when its window opens is lost, because the StrongARM resets then, so the NOR latch keeps feeding the path's previous bit, DOUT carries that bit, and the model counts it in `late_decisions`.
- White input noise is added to vin as a seeded Gaussian sample a step, sized so that its one-sided density is `noise_nv`.
- Every resistor and capacitor is scaled by the square root of `rc`. The model bench passes the values it measured and `rc = 1`.

The parameters are read from `+params=FILE`, one `name value` a line. A name left out keeps its default, and an unknown name, a line without a number, a negative lag or delay, an overlapping window or a lead outside the period stops the run. Per-path names end in the path number (`offset_mv2`).

| Parameter | Default | Unit |
|---|---|---|
| rc | 1.0 | share of nominal |
| rin_kohm, rdac1_kohm, r2_kohm, rz_kohm, rdac2_kohm | 20, 20, 32.7, 9.2, 76.5 | kOhm |
| rres_kohm | 2200 | kOhm |
| rs1_kohm | 0 | kOhm |
| c1_pf, c2_pf | 1.836, 0.528 | pF |
| vref | 0.6 | V |
| gain1_db, tau1_ns | 52, 2.5 | dB, ns |
| gain2_db, tau2_ns, tauz_ns | 52, 1.3, 0 | dB, ns, ns |
| gap_ps | 185 | ps |
| width_psK, rdac1_errK, rdac2_errK | 0 | ps, relative |
| lead_nsK, delay_nsK, regen_psK, offset_mvK | 3.90625, 0, 0, 0 | ns, ns, ps, mV |
| noise_nv | 0 (off) | nV/rtHz, input-referred |

The defaults are the loop's own values with the behavioural loop's lags. `make model` runs them (72.59 dB on the tone below, densities 0.75537 and 0.24463 at +0.5 and -0.5 of full scale). With `model/ideal.txt` (no lag, no gain error, no gap) it gives 72.33 dB and 0.74951 and 0.25049. The ideal loop's densities sit 0.05% of full scale off 0.75 and 0.25 because the resonator's current depends on INT2's mean output, which is not exactly zero at a DC input.

## Model bench

`scripts/model_bench.py` runs as a command bench in the run folder that signoff makes for each corner and sample. It writes the levels above the leaf cells (`fp_int1`, `fp_int2`, the wire estimates and a copy of R2 taken from `cells/fp_int2.spice`) next to signoff's cell netlist, runs three block decks with ngspice, fits the integrators and runs the model. Every block is schematic.

| Deck | Circuit | Figures taken |
|---|---|---|
| `benches/model_loop.sp` | fp_input, both integrators as OTA and network, fp_bias, fp_refdiv, four fbswitch slices with their legs (path 0 straight), four comparators as INT2's load, and fp_resonator on its own | each path's Rdac1 and Rdac2 pair and the Rin pair from their own instances; R2; the resonator pair and its lag at 600 kHz; each OTA's gain at 100 Hz with its real load; `.noise` of the front end referred to the input, 1 kHz to 1 MHz, flicker in; a current step into each integrator |
| `benches/model_phases.sp` | fp_phases loaded by four comparator and fbswitch slices with fp_top's line loads | each window's width, the mean gap, each comparator clock's lead |
| `benches/model_comparator.sp` | four schematic comparator slices, each on its own input pair | each slice's offset and memory from one ramp up and down in 1 mV steps, its delay 1 to 2 mV past the trip point, and a regeneration time from delay against ln(overdrive) |

The step of an integrator is a replica leg's current copied into one virtual ground and out of the other. The response over 12 ns is fitted by least squares to `2 I (R lag(lagz(step)) + lag(ramp)/C)` over a grid of lags, which gives Rz (Rs1 for INT1), C2 (C1), tau2 and tauz (tau1). Which of INT2's two lags sits on the ramp is nearly unobservable in a step, but the fitted response is the same either way. The fit's residual is printed (`fit1_rms_mv`, `fit2_rms_mv`, 1 to 2.4 mV on steps of 150 to 200 mV).

The model then runs a -6 dBFS tone at 101.5625 kHz (26 whole cycles in 2^15 bits), scored by `scripts/sndr.py` over 1 MHz with a Hann window, and 2048 bits at +0.5 and -0.5 of full scale. The noise seed is the mismatch sample's. The bench prints every parameter, so the report holds the values behind each figure.

Notes on the bench:
- The noise is an estimate from `.noise` with the windows standing still, since ngspice has no periodic noise analysis. The step copies are set to zero for the noise run, or they would copy their replica leg's noise into the virtual grounds. The band starts at 1 kHz, below the first scored bin (7.8 kHz), so the flicker term is taken a little high.
- The comparator deck runs four schematic slices, because the drawn core's comparators share their inputs and would have to be clocked in turn, which took minutes. The schematic slices decide about 0.55 ns sooner than the extracted core (1.16 against 1.71 ns at 1 mV, tt). The model only uses the delay where it passes the 3.9 ns lead, which no corner comes near (late_decisions is 0 everywhere).
- The loop deck's operating point depends on the simulator's compatibility mode. Without `ngbehavior=hsa`, which signoff sets for every run, INT2's output common mode settles at 0.528 V at ss_cold instead of 0.597 V. The bench stops when a common mode is more than 50 mV from 0.6 V, when the bias has not started or when comparator 0 holds no decision.
- At some mismatch samples the loop deck's step run stops at its first time point, and which simulator option cures it differs from sample to sample. The bench then runs the deck again with `method=gear`, `rshunt=1e12` and `gmin=1e-10` in turn, and prints the attempt it took as `loop_retries`. The sign-off's own samples need none. Two of the three ss_hot samples of the planted Rz fault need one and two.
- One run took about 90 s of CPU at commit e8c29ad: 8 s for the loop deck, 32 to 43 s for the phases deck, 32 to 41 s for the comparator deck and 15 s for the model. The phases deck now runs at reltol 3e-4, which cut it by about 38% (doc/cost.md).

## Results

All figures below are the model on schematic block runs, from `signoff sim signoff/fourpath.toml model` at branch commit b2f7c4b, with the first (xhigh_po) resonator and the capacitors centred for RC 0.95 (three mismatch samples, and `--samples 0` for the nominal run). The clean figure is the nominal run's parameters with `noise_nv 0`, run through `scripts/model.py`.

| Corner | RC | Noise (nV/rtHz, estimate) | Clean | Nominal with noise | Three samples with noise and mismatch |
|---|---|---|---|---|---|
| tt | 1.0 | 48.4 | 72.41 dB | 69.86 dB | 67.95 to 68.67 dB |
| ss_hot | 1.33 | 58.5 | 67.92 dB | 66.57 dB | 63.69 to 64.70 dB |
| ss_cold | 0.73 | 40.4 | 68.63 dB | 67.65 dB | 65.49 to 67.27 dB |
| ff_hot | 0.79 | 49.8 | 70.28 dB | 69.03 dB | 66.66 to 68.68 dB |
| ff_cold_low_rc (crossing) | 0.74 | 40.0 | 68.33 dB | 67.73 dB | not run |
| ss_cold_high_rc (crossing) | | 46.9 | 70.06 dB | 67.66 dB | not run |

The crossings are `make model-corners` at the same commit (fast or slow transistors, -40 C, 1.62 V, low or high R and C).

The `sndr` row (at least 62 dB) is met at every corner and sample, by 1.69 dB at ss_hot. The stretch row (68 dB) is met at tt only. The loop's own targets are at least 67 dB clean and at least 64 dB for every sample with noise and mismatch. Every corner and both crossings meet the clean target, and every sample but one at ss_hot (63.69 dB) meets the 64 dB target.

Before the resonator, at commit e09b572 with the capacitors centred for RC 0.9, the same bench gave 68.30, 65.28, 69.14 and 69.75 dB clean at tt, ss_hot, ss_cold and ff_hot, 62.14 to 63.66 dB over the ss_hot samples, and 68.20 and 66.86 dB clean at the two crossings.

A single tone over 2^15 bits is itself an estimate. The same ss_hot parameters (sample 3) with six noise seeds gave 62.12 to 63.81 dB, and a change of a block value by a few parts in ten thousand moves a run by up to 1 dB: the nominal ss_hot run gave 65.81 dB clean and 63.58 dB with noise at commit 7ab6ed4, whose block values differ from these in the fourth digit. The figures above hold for the fixed seeds of the sign-off, which CI repeats exactly.

Block values behind the nominal runs:

| Corner | gain1, gain2 (dB) | tau1 (ns) | C1 fit (pF) | Rz fit (kOhm) | C2 fit (pF) | tau2, tauz (ns) | gap (ps) | lead (ns) | delay at 1 mV (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 39.6, 52.1 | 1.31 | 2.21 | 9.76 | 0.589 | 0.58, 0.59 | 184.6 | 3.91 to 3.92 | 1.11 |
| ss_hot | 39.5, 50.7 | 1.76 | 2.37 | 11.74 | 0.683 | 0.78, 0.78 | 265.9 | 3.87 to 3.88 | 1.61 |
| ss_cold | 37.4, 53.2 | 1.18 | 2.03 | 7.96 | 0.514 | 0.46, 0.45 | 235.6 | 3.90 | 1.58 |
| ff_hot | 40.2, 46.6 | 1.10 | 1.96 | 8.83 | 0.526 | 0.52, 0.53 | 159.8 | 3.94 to 3.95 | 0.96 |

INT1's gain with its real load is only 37 to 40 dB, because R2 loads its folded cascode, against the 52 dB that the model's default assumed. The fitted C1 is 11 to 14% above the drawn capacitor, since INT1 settles its slope slowly after a step. The ss_cold loop is no longer the weak one once the lags come from the step runs (69.1 dB clean, where the fitted virtual-ground capacitances gave 61.9 dB).

## The ss_hot margin

The studies in this section predate the resonator and ran on the capacitors centred for RC 0.9. At ss_hot the resistors and capacitors are 1.33 times slower than nominal, so the loop's coefficients are 0.68 of their targets and the noise transfer function is weak. The model studies below were run on the nominal ss_hot and ss_cold parameters of the bench at commit 8891f81 (66.30 and 69.60 dB clean there, within the scatter of the figures above), without noise. Single runs scatter by about 0.5 dB.

| Change | ss_hot | ss_cold |
|---|---|---|
| none | 66.30 dB | 69.60 dB |
| C1 x 0.9 | 65.93 dB | 67.86 dB |
| C2 x 0.9 | 65.40 dB | 68.59 dB |
| C1 x 1.1 | 64.91 dB | 68.45 dB |
| C2 x 1.1 | 64.79 dB | 69.01 dB |
| Rdac2 x 0.9 | 64.17 dB | 70.81 dB |
| Rdac2 x 1.1 | 65.84 dB | 67.26 dB |
| R2 x 0.9 | 66.07 dB | 68.44 dB |
| R2 x 1.1 | 63.85 dB | 68.97 dB |
| resonator of 1.8, 2.2 and 2.6 MOhm from INT2's output to INT1's virtual ground, ideal | 67.27, 67.16, 67.25 dB | 70.43, 71.68, 71.96 dB |

The resonator is a cross-coupled resistor pair in a scratch copy of the model (`i1 -= v2/Rres`), with no spread capacitance. At 2.2 MOhm it also gives 70.92 dB at tt and 72.68 dB at ff_hot clean, and with the nominal runs' noise 67.29, 69.42, 67.80 and 69.43 dB at ss_hot, ss_cold, tt and ff_hot.

None of the coefficient changes lifts ss_hot, and the resonator does. It is now built as `fp_resonator` (2.2 MOhm in eight segments a side, `doc/resonator.md`), and with it the capacitors moved from RC 0.9 to 0.95, which a sweep on the fitted block values chose to keep the fast, cold crossing with low R and C above 67 dB. The results above are that design.

## Runs beyond the sign-off

`make model-corners` runs the bench at the two cold crossings of `crossings/crossings.toml` (fast transistors with low R and C, slow transistors with high R and C, both at -40 C and 1.62 V), and `make mismatch` runs mismatch draws at ss_hot and ss_cold. The crossings are in the results table above. The draws were run at commit e09b572 (model on schematic block runs, each draw with its own noise seed), ten at ss_cold and thirty at ss_hot. At commit b2f7c4b, with the resonator, thirty draws at ss_hot scored 28, from 62.59 to 66.58 dB with a mean of 64.66 dB (six under 64 dB, none under 62 dB), and ten at ss_cold scored 10, from 63.94 to 67.27 dB with a mean of 65.52 dB. Of the two ss_hot draws without a figure, draw 16's loop deck printed no OTA gains, and draw 9's log was emptied by the next corner's run before it was read.

| Corner | Draws scored | SNDR | Mean, sigma | Under 62 dB | Under 64 dB |
|---|---|---|---|---|---|
| ss_cold | 10 of 10 | 63.88 to 66.65 dB | 65.29, 0.91 dB | 0 | 1 |
| ss_hot | 26 of 30 | 60.74 to 64.43 dB | 62.95, 0.95 dB | 3 (draws 4, 7, 13) | 21 |

The first three draws of each corner are the sign-off's samples and give the same figures. At ss_hot about one draw in nine falls under the row's 62 dB, so the three samples that the row holds do not show the yield there. Four ss_hot draws gave no figure: in three the loop deck's operating point put INT2's output common mode at 0.75 to 0.82 V (draws 10, 19 and 30), and in one its step run stopped at its first time point (draw 24), before the bench ran the deck again with other options. The bench stops on both, as it must, and the draws stay unscored. Whether fp_ota has a second operating point there or the choke hold of the deck finds a false one has not been settled.

## What the model leaves out

The comparators' metastability beyond the regeneration term, the switch on-resistance (both Rin and the legs are taken without their gates), the common mode, the OTAs' slewing and output swing, odd-order distortion, poles beyond the fitted lags, the charge that each window's switches inject, a window's opening that depends on the previous decision, and mismatch of C1, C2, R2 and Rz.
