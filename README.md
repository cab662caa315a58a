# eupnea-fourpath

eupnea-fourpath is a duty-cycled, four-path K-delta-1-sigma (KD1S) modulator on SKY130 for the
phase-current channel of a motor-drive controller. It converts a ±0.6 V differential input over a
1 MHz band at a 128 MHz master clock, wakes within 1.5 us of EN, and carries a production test mode
that needs no precision source.

The loop is a second-order continuous-time modulator. Four StrongARM comparators share it, and
each one owns a feedback path of res_high_po legs that is connected to both integrators for one
master period in four. A comparator samples INT2 at the falling master edge in the window before
its own, so the feedback updates four times for every sample of a path. Rz in series with C2 gives
the direct path that this half-period delay needs.

```
 INP/INN -> fp_input (Rin, dummy gates, test short) -> INT1 --R2--> INT2 (C2 + Rz || Cz) --> 4 x fp_comparator
                                                        ^  ^         ^       |                  |
                                                        |  +- fp_resonator <-+                  |
                                                        |            |                          |
            4 x fp_dacres legs on VREFP/VREFN, steered straight, crossed or parked <-------------+
            by 4 x fp_fbswitch in their windows
 CLK -> fp_phases: NAND(EN) gate, Johnson counter, NOR decode, retiming latches, non-overlap
        -> windows W0..W3; comparator clocks CK0..CK3 through a delay that stands for the window chain
        -> DOUT, GCLK -> rtl/fp_testmode.sv
```

The four comparator slices and their feedback switches form fp_core, the drawn core
(`layout/fp_core.py`, described in `doc/fp_core.md`).

## Results

The figures below are schematic unless marked extracted. Each names the run that made it.
`signoff sim` runs are single benches at one corner, and the clean-clone `.ci/run` runs the
whole sign-off. Worst values are over the corners that the row names, and over both mismatch
samples where the row has them.

| Row | Limit | Worst | Corners | Run |
|---|---|---|---|---|
| Ones in 128 bits after 1.5 us, +0.5 of full scale | 91 to 101 | 95 (95 to 96) | tt, ss_hot, ss_cold, ff_hot | clean-clone `.ci/run`, commit e8c29ad, extracted core with fingers merged |
| Same, after 500 ns (stretch) | 91 to 101 | 95 (95 to 96) | every corner | clean-clone `.ci/run`, commit e8c29ad, extracted core with fingers merged |
| Active power, 1.8 V, 27 C | at most 8 mW | 4.19 mW | tt | clean-clone `.ci/run`, commit e8c29ad, extracted core with fingers merged |
| Power-down current, clock running, 1.0 to 1.5 us | at most 10 uA | 0.792 uA | ff_hot | clean-clone `.ci/run`, commit e8c29ad, extracted core with fingers merged |
| Ones-density error at -0.5, 0, +0.5, 192 bits | at most 3% of span | 1.04% | every corner, 2 samples | clean-clone `.ci/run`, commit e8c29ad, extracted core with fingers merged |
| Comparator clock to output, 1 mV, four slices | at most 2.5 ns | 2.432 ns | ss_hot | clean-clone `.ci/run`, commit e8c29ad, extracted core with fingers merged |
| Test-mode count, d_cosim logic | 60 to 68 | 66 (64 to 66) | every corner, 2 samples | clean-clone `.ci/run`, commit e8c29ad, extracted core with fingers merged |
| Window overlap at the switch gates | at most 0 ps | 0 ps | every corner | `signoff sim`, commit 56a8ed6 |
| Longest window gap | at most 10% of a window | 3.53% at ss_hot | every corner | `signoff sim`, commit 56a8ed6 |
| INT1 differential phase margin | at least 60 deg | 79.33 deg at ss_cold | every corner | `signoff sim`, commit 0e4e273, extracted core |
| INT2 differential phase margin | at least 60 deg | 59.72 deg at ss_cold, missed | every corner | `signoff sim`, commit 0e4e273, extracted core |
| Same, project row on the drawn load | at least 60 deg | 59.72 deg at ss_cold, missed | every corner | same run |
| INT1, INT2 common-mode phase margin | at least 45 deg | 90.82 and 74.11 deg at ss_cold | every corner | `signoff sim`, commit 0e4e273, extracted core |
| Bias start-up from zero current | at most 500 ns | 176 ns at ss_cold | every corner | `signoff sim`, commit b6e632a |
| Test-gate on-resistance, worse of the two gates (project row) | at most 100 Ohm | 85.4 Ohm at ss_hot | every corner | `signoff sim`, commit 56a8ed6 |
| INT2 step share at 3 ns (project row) | at least 90% | 91.1% at ss_hot | every corner | `signoff sim`, commit 56a8ed6 |
| Comparator clock lead, distance from T/2 (project row) | at most 200 ps | 39.4 ps at ff_hot | every corner | `signoff sim`, commit 56a8ed6 |
| Window overlap from power-up, two latches set (project row) | at most 0 ps | 0 ps | every corner | `signoff sim`, commit 56a8ed6 |
| core_delay, four comparators of the drawn core, 1 mV | at most 2.5 ns | 2.432 ns, extracted | ss_hot | `signoff run signoff/core.toml`, commit 56a8ed6 |
| SNDR, -6 dBFS, 100 kHz, 1 MHz band | at least 62 dB | 62.14 dB at ss_hot | every corner, 3 samples | clean-clone `.ci/run`, commit e8c29ad, model on schematic block runs |
| Same (stretch) | at least 68 dB | 62.14 dB, missed | every corner, 3 samples | same run |
| Model against transistors, ones density | at most 2.5% | not built | tt | model |
| Test-logic bench, failed checks | at most 0 | 0 | tt | `signoff sim ... logic`, commit 28adbbb |
| Test-logic reset test, unknown outputs | at most 0 | 0 | tt | `signoff sim ... logic`, commit 28adbbb |
| Routed test logic, detailed-route violations | at most 0 | 0 | the flow's own | `signoff sim`, commit 6f8e5e9 |
| Routed test logic, worst slack, 5% derate | at least 0 ns | 0.243 ns (setup) at ss_n40C_1v60, 0.163 ns (hold) at ff_n40C_1v95 | the flow's own | `signoff sim`, commit 6f8e5e9 |

The int2step, core, testgate and phases decks print every value that a worst case is taken from,
such as each slice's clock and output edges, both step shares, both gates' resistance and each
window's width, space and lead. Their post script, `scripts/pick.py`, takes the worst and prints
the row's figure. A bias that did not start, an undecided comparator or a slice output that is
missing or comes after its clock falls gives a failing figure, and a value that was not printed or
is not a number makes the script exit non-zero. The stability and start-up decks take VCM from
fp_refdiv on the reference pair, as the int2step deck does, so the common-mode loops see its
5 kOhm and 2 pF, and in start-up the divider comes on with EN. The stability deck loads the
integrators as fp_top does, with the extracted core, the four sets of legs and fp_resonator,
every comparator clock low and each latch holding Q low, so that path 0 is steered straight.
INT2's margin there is 59.72 deg at ss_cold, short of its row
(`doc/failures/fp_int2-drawn-load-phase-margin.md`).

The test logic has two Icarus benches of its own (`make logic`). The counting bench drives DOUT
with counts inside, on the edges of and outside 64 ± 4, drops TEST and raises it again at several
points of a count, and checks tcount, tpass and tdone against counts that it takes from its own
patterns. It also feeds a bitstream file of one bit a line (`+bits=FILE`), whose bit 0 is DOUT at
the first gated clock edge after EN rises with TEST high. Until the real-number model writes one,
it runs `tests/cases/shorted_input_bits.txt`, a second-order sigma-delta stream with 66 ones in its
window. The reset test starts from unknown registers and checks the outputs for x and z while EN
is low with the gated clock stopped, and after release through the reset synchroniser.

The test logic is outside the transistor runs. Its power-down leakage is 0.53 uA from the kit's
sky130_fd_sc_hd ff_100C_1v95 Liberty after a plain synthesis (`make logic-leakage`, OpenSTA's
`report_power`), so the whole part draws about 1.3 uA against 10 uA.

With EN low the input pins still load the source. Its current flows through Rin, INT1's reset
gates and fp_ota1's common-mode sense string, and on through R2, INT2's reset gates and fp_ota's
string, and fp_resonator's 2.2 MOhm strips join INT1's virtual grounds to INT2's outputs beside
them. The powerdown bench reads the input sources over the same 1.0 to 1.5 us as the supply, at
+0.5 of full scale (0.3 V differential, 50 ohm a pin). `signoff sim ... powerdown` at
commit 0e4e273, extracted core with fingers merged:

| Corner | Current out of INP | Current into INN | Power-down input resistance, differential |
|---|---|---|---|
| tt | 433.3 nA | 433.3 nA | 0.69 MOhm |
| ss_cold | 532.8 nA | 532.8 nA | 0.56 MOhm |
| ff_hot | 449.7 nA | 492.2 nA | 0.64 MOhm |

At ff_hot about 43 nA of junction leakage flows out of the pins into both sources on top of the
differential current. We keep the path: the input amplifier sees at least 0.56 MOhm, which is
about fourteen times the 40 kOhm differential (Rin, 20 kOhm a side) that it drives when the part
is awake.

The drawn core passes DRC (KLayout deck and Magic's full rules), matches LVS (372 devices, 38
ports) and is extracted for capacitance in `signoff/core.toml`. `signoff/fourpath.toml` lists
fp_core with its layout, so the whole-circuit benches and the comparator bench run its
extraction (660 transistors, `doc/fp_core.md`) with the parallel fingers of each transistor
merged into one device by `make build` (364 transistors, `doc/cost.md`). The one density run made so far on the extracted core
(tt, +0.5 of full scale, commit 13d0c93) counted 143 ones, as the schematic core did.
At ff_hot the first drawing's comparators kept a memory of their last bit of about 1.1 mV
(extracted, outside the sign-off), so 1 mV after the opposite bit did not always decide there.
The wide-finger drawing has not been checked for it at ff_hot yet.

### Routed test logic

`flow/run.py` takes fp_testmode through the stock OpenROAD-flow-scripts flow on sky130hd and
then times the routed block. It runs as the `flow` bench of `signoff/fourpath.toml`, and by hand
as `make flow`, which works in `build/flow`. The run at commit 6f8e5e9 placed 121 cells (taps
and fill aside) in a 60 um square and took about 1.5 minutes of CPU, or 3 to 4 minutes of wall
time on one loaded core.

- Synthesis maps to the typical Liberty. Placement, the clock tree and timing repair see
  ss_n40C_1v60 and ff_n40C_1v95 together, with 0.1 ns of setup and hold margin.
- The SDC counts port delays from the mean clock arrival at the registers, which only exists
  once the tree is built. The stock repair after CTS is therefore skipped, and
  `flow/post_cts.tcl` repairs after reading the SDC again.
- The routed block is timed one corner at a time in a session of its own: OpenRCX with the
  kit's max rules at the slow corner and min rules at the fast one, the committed SDC with its
  5% derates on cell and net delays, and the worse of setup and hold (recovery and removal
  included). The script stops without figures if check_setup finds an unconstrained endpoint.
- We use ff_n40C_1v95 as the fast corner rather than ff_100C_1v95. At 1.95 V the cells are
  fastest cold, and on the routed block its hold slack was the smaller of the two (0.163 ns
  against 0.176 ns).

The slowest path runs from DOUT, which arrives 1 ns after the falling edge, through the ones
counter. The flow's `make lvs` and KLayout's DRC of the GDS were not run.

No noise estimate of the modulator has been made yet. A `.noise` run of the open-loop fp_ota during
design (schematic, outside the sign-off) gave 13 to 15 nV/rtHz from 1 to 10 MHz, against 8 nV/rtHz
in the plan's budget. That was the first fp_ota, before INT2's OTA was rebuilt.

### Sine runs

`make sine CORNER=name` scores a -6 dBFS, 187.5 kHz sine over 1 MHz on the 2048 bits after
1.5 us (`doc/sine.md`). The targets are 64 dB at tt and 62 dB at ss_hot and ss_cold.

| Design | tt | ss_hot | ss_cold |
|---|---|---|---|
| First circuit, commit c64849b | 59.4 dB | not run | 43.4 dB |
| Fast INT2 (first attempt), lead near T/2, centre 0.9, commit aca451f | stopped | stopped | 62.5 dB |
| Fast INT2 (second attempt), C2 centred for RC 0.9, commit 00c98b7 | 67.06 dB | 59.44 dB | not run |
| Same loop, extracted core, commit 1930bbd | 66.11 dB | 57.96 dB | 61.67 dB |
| Same loop, schematic core, commit 1930bbd, reltol=3e-4 | not run | 62.83 dB | not run |
| Same loop, extracted core with fingers merged, commit 8c65741, reltol=3e-4 | 69.02 dB | 59.80 dB | 62.64 dB |
| Resonator (xhigh_po), capacitors centred for RC 0.95, extracted core with fingers merged, commit b2f7c4b, reltol=3e-4 | 71.45 dB | 62.73 dB | 62.94 dB |

All are noise-free. All but the last two rows ran at ngspice's default reltol of 1e-3, and the
last at 3e-4, which the sine deck now sets after the rig. The rig's looser tolerances, which the DC
benches keep, add a numerical floor that took tt to 50.56 dB, and even 1e-3 read 2 dB low at ss_hot
(`doc/failures/whole-circuit-tolerance-floor.md`). The row of commit 1930bbd with the extracted
core and the last row run the drawn and schematic core. ss_hot meets its 62 dB with the schematic
core at reltol=3e-4 (commit 1930bbd), but the extracted core gives 59.80 dB there at commit 8c65741,
so it stays in `signoff/pending`. At that commit ff_hot gave 67.15 dB. The ss_hot and ss_cold runs are
limited by the third and fifth harmonics of the tone (-64.3 and -64.2 dBc at ss_hot, -64.8 and -75.6
dBc at ss_cold). The real-number model, which has no distortion term, gives 62.79 dB at ss_hot on
the same tone and record, with its own third and fifth harmonics at -67.2 and -68.7 dBc, so most of
the harmonics come from the loop at high RC and not from a nonlinear block (`doc/distortion.md`).
With the resonator (last row) every corner meets its target at reltol 3e-4, and ff_hot gives
74.68 dB. The harmonics that remain above -72 dBc are ss_hot's fifth (-64.9 dBc) and ss_cold's third
(-67.9 dBc), and the drawn core costs 2.14 dB at ss_hot against the schematic core's 64.87 dB
(`doc/sine.md`). None of these runs has been repeated at reltol 1e-4 (`make sine-fine`) yet.

### Real-number model

`model/fp_model.sv` is a real-number model of the loop for Icarus, and the `model` bench of
`signoff/fourpath.toml` (`scripts/model_bench.py`) gives it the block values of the corner and
mismatch sample that it runs at: each integrator's lag, series term and capacitor fitted to a step
run with its real loads, each OTA's gain, each path's legs, R2, the front end's input noise from
`.noise` (an estimate), each window's width, gap and lead, and each comparator's offset, delay and
regeneration time. It then scores a -6 dBFS, 101.5625 kHz tone over 1 MHz on 2^15 bits.
`doc/model.md` gives the equations, the bench and the figures. At branch commit b2f7c4b, with the
first (xhigh_po) resonator and the capacitors centred for RC 0.95 (model, schematic block runs, `signoff sim`):

| Corner | Clean | Nominal with noise | Three samples with noise and mismatch |
|---|---|---|---|
| tt | 72.41 dB | 69.86 dB | 67.95 to 68.67 dB |
| ss_hot | 67.92 dB | 66.57 dB | 63.69 to 64.70 dB |
| ss_cold | 68.63 dB | 67.65 dB | 65.49 to 67.27 dB |
| ff_hot | 70.28 dB | 69.03 dB | 66.66 to 68.68 dB |
| ff_cold_low_rc (crossing) | 68.33 dB | 67.73 dB | not run |
| ss_cold_high_rc (crossing) | 70.06 dB | 67.66 dB | not run |

The `sndr` row is met at every corner, by 1.69 dB at ss_hot. Every corner and crossing meets the
loop's own clean target of 67 dB, and ss_hot misses the 64 dB target for every sample with noise
and mismatch by 0.31 dB, so it stays in `signoff/pending` (`doc/failures/loop-ss_hot-margin.md`).
The stretch row (68 dB) is met at tt and missed elsewhere. Before the resonator (commit e09b572)
ss_hot gave 65.28 dB clean and 62.14 to 63.66 dB over the samples. `make mismatch` on this design
scored 28 of 30 draws at ss_hot from 62.59 to 66.58 dB (mean 64.66 dB, none under 62 dB, six under
64 dB) and 10 of 10 at ss_cold from 63.94 to 67.27 dB; at commit e09b572 ss_hot had given 60.74 to
64.43 dB over 26 scored draws, three of them under 62 dB. One run of the bench took about
90 s of CPU at commit e8c29ad; its phases deck now runs at reltol 3e-4, which cut that deck by
about 38% (`doc/cost.md`).

### Comparator offsets

`make offsets` at commit 1930bbd ran the offset bench on the extracted core with ten mismatch
samples at tt: over the 40 slices the offsets have a mean of -0.24 mV and a standard deviation of
6.44 mV (largest 16.1 mV), and the memory of the last bit lies between -0.175 and +0.05 mV. Each
slice's figures are in `doc/comparator_offsets_tt.csv` and `doc/fp_core.md`.

### Cost of a whole-circuit run

The density bench at tt, +0.5 of full scale and no mismatch, was run side by side on this machine
with other runs beside it. The first circuit with its old decks took 1,814 s of CPU and counted
142 ones, and commit aca451f took 1,239 s and counted 143, mostly from KLU and a largest time step
of 1 ns. Commit a7b4f3f sets reltol=3e-3 and trtol=14 for the whole-circuit decks in
`benches/top_rig.inc` (the power-down deck keeps the defaults). Beside its parent it took 449 s
against 1,102 s, 2.45 times less, with 143 ones in both (`doc/cost.md`). Taken with the earlier
pair, that is about 3.6 times less than the first circuit, past the 2.5 times that a 2-core
machine needs. Device count gave little: fp_phases went from 222 to 210 devices and fp_fbswitch
from 64 to 62 on the way.

The extracted core adds devices back, because the extraction lists every finger. With the first
drawing (1,100 transistors) a density run at tt took 2,723 s of CPU, and with the wide-finger
drawing (660 transistors) 1,570 s, both at the old tolerances (commits 1cd215f and 13d0c93, 144
and 143 ones, loaded machine). Since commit 051ac8c the whole-circuit configuration simulates the
extraction with its parallel fingers merged (`scripts/merge_fingers.py`). Two density pairs at tt
took 268 s and 215 s of CPU against 382 s and 341 s with Magic's netlist, with 142 ones in all
four, and a pair at ss_cold and -0.5 of full scale took 204 s against 292 s (49 and 50 ones). The
comparator delay at ss_hot stays 2.432 ns, and the wake, testmode and powerdown benches gave the
same figures within one bit for about a third less CPU. The clean-clone `.ci/run` of commit 730d0a4 (extracted core, new tolerances) took 29,201 s of
CPU, 487 core-minutes, on the earlier 8-core machine with three to four other ngspice runs beside
it. The clean-clone `.ci/run` of commit 96dadfc on the present 8-core machine, held to seven cores
with one other ngspice run on the eighth, took 12,822 s of CPU (214 core-minutes) and 34 minutes of
wall time. It ended in SIGNOFF PASS for signoff/core.toml and SIGNOFF OPEN for
signoff/fourpath.toml, where every built row was met with the same figures as before, and only the
pending rows of the model, the agreement bench, the logic bench and the flow were open. 214
core-minutes is above the 200 that a 2-core machine allows, before the model and agreement benches,
and it stands in `signoff/pending`. The two machines differ by more than two times on the same
work, so core-minutes are only comparable on one machine. The clean-clone `.ci/run` of commit
4a314e3, which adds the logic bench, the flow and the model's unit tests, took 14,857 s of CPU (248
core-minutes) and 52 minutes of wall time, held to five cores while three `make sine` runs used
the other three. It ended as before, with the logic and flow rows met and only the model and
agreement rows open. The CPU of the same runs moves by a sixth or more with the load beside them.

The clean-clone `.ci/run` of commit e8c29ad, with the merged core, the model bench and its Rz
fault, ran alone on the present 8-core machine and took 12,031 s of CPU (200.5 core-minutes) and
35 minutes of wall time. It ended in SIGNOFF PASS for signoff/core.toml and SIGNOFF OPEN for
signoff/fourpath.toml, where every row but `model_agreement` (not built) was met and all three
planted faults were caught. The 200.5 core-minutes are 0.5 above the 200 that a 2-core machine
allows, and stand in `signoff/pending`. A run of commit 984995e beside two sine runs took 208.8.
The clean-clone run of commit f9a323c (resonator in res_high_po), alone on the machine, took
11,503 s of CPU (191.7 core-minutes) and 34 minutes of wall time. It failed on one model bench
sample (a false operating point of the loop deck, `doc/failures/model-loop-false-operating-point.md`),
which also left the Rz fault unjudged; every other row was met. The first resonator, of xhigh_po,
had taken 211.1 core-minutes at commit fe2fa94.

## Design notes

- The loop values follow the plan's coefficient table with the capacitors centred for RC 0.95 of
  nominal: Rin = Rdac1 = 20 kOhm, C1 = 1.836 pF, R2 = 32.7 kOhm, C2 = 0.528 pF in series with
  Rz = 9.2 kOhm, Rdac2 = 76.5 kOhm. The lowest RC (0.73, ss_cold) is closest to instability with
  the OTAs' lag, and the highest (1.33, ss_hot) has the weakest noise shaping.
- fp_resonator, 2.2 MOhm of res_high_po from each of INT2's outputs to INT1's opposite virtual
  ground, puts an NTF zero in the band (420 to 730 kHz over the corners) and holds the noise
  shaping at high RC. It lifted ss_hot on the model from 65.28 to 67.92 dB clean and moved the
  sine's third and fifth harmonics there from -67.2 and -68.7 dBc to -74.1 and -72.2 dBc on the
  model (`doc/resonator.md`).
- Rin and Rdac1 are 4.4 um wide for 0.06% sigma each.
- No switch passes a reference level. Each leg is tied to VREFP or VREFN and steered at its
  virtual-ground end, straight, crossed or parked at VCM, so no resistor end floats.
- INT1 runs its own OTA, fp_ota1. INT2's fp_ota was rebuilt for the half-period direct path: a
  200 x 0.35 um lvt pair on a 600 uA tail, and a 78 fF cap across each Rz against the pole that
  Rz makes with the virtual-ground capacitance. With the extracted core and fp_resonator on it,
  its loop crosses over at 207 to 292 MHz, and it draws 1.30 mA at tt (`doc/failures/fp_ota-int2-slow-direct-path.md`).
- The comparator clocks pass a delay chain that stands for the window chain, so each leads its
  window by close to half a period at every corner (`doc/failures/fp_phases-clock-lead.md`). The
  retiming latches and the counter are cleared by EN.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, -40 to 105 C |
| INP, INN | in | differential input, common mode 0.6 V, full scale ±0.6 V |
| VREFP, VREFN | in | reference pair, 0.9 V and 0.3 V |
| CLK | in | 128 MHz master clock |
| EN | in | high to run; low stops the clock at its first gate and leaves no static current path from VDD or the reference pins (the input pins keep the power-down input resistance given above) |
| TEST | in | test mode: shorts the pin side of Rin to VCM |
| D0..D3 | out | path bits, 32 MHz each: the comparators' Q nodes, unbuffered. The documented figures hold with 20 fF on each pin, as the whole-circuit benches load them (the comparator delay row is taken with 35 fF at Q). A load adds directly to the comparator's clock-to-output delay, so a heavier one needs a buffer |
| DOUT | out | interleaved bitstream, 128 MHz, steady at the rising master edge |
| GCLK | out | gated master clock, which runs the test logic |
| TCOUNT[7:0], TPASS, TDONE | out | test count, verdict and done, from `rtl/fp_testmode.sv` |

## Use

The project needs ngspice 45 with d_cosim and Icarus's libvvp, Icarus Verilog, Python 3 with
NumPy and pytest, KLayout's Python module (`$PYTHON_EXE`) for the drawn core, the sky130A kit
under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a `signoff run` whose last
line is `SIGNOFF PASS` is signed off.

    make run        # the whole modulator at tt: ones count, then the 128 bits after 1.5 us
    make test       # unit tests of the bitstream, SNDR and worst-case measurements
    make layout     # build/gds/fp_core.gds from layout/fp_core.py (part of make build)
    make core-netlist   # build/merged/fp_core.spice, the extraction with parallel fingers merged (part of make build)
    make picture    # doc/fp_core-layout.png
    make sine CORNER=ss_cold    # the whole circuit on a sine, scored for SNDR (about two hours)
    make sine-fine CORNER=ss_hot   # the same at reltol 1e-4, the second tolerance
    make overload CORNER=ss_cold  # +1.2 of full scale for 2.5 us, the ones counted during and after
    make model      # the real-number loop model at its tt defaults: SNDR and two densities
    make model-sine # the model at each corner's nominal block values on the sine bench's tone and record
    make charge     # each window's feedback charge at ss_hot, extracted against schematic core
    make distortion # the block candidates of the loop's harmonics at ss_cold and ss_hot
    make model-corners  # the model bench at the two cold crossings, with and without noise
    make mismatch   # ten model bench draws at ss_hot and ss_cold (MISMATCH_CORNERS, MISMATCH_SAMPLES)
    make offsets    # each comparator slice's offset, ten mismatch samples at tt (extracted core)
    make crossings  # each block's shortest bench at the crossing corners
    make flow       # fp_testmode routed on sky130hd in build/flow, slack at the slow and fast corners
    make logic      # the Icarus benches of the test logic (BITS=file for another bitstream)

`make signoff` runs `signoff run signoff/fourpath.toml` on every core, and `.ci/run` runs every
configuration in `signoff/` from a clean clone.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit for each block; `fp_int1`, `fp_int2`, `fp_core` and `fp_top` are the levels above the leaf cells, and `fp_core.spice` also holds the wire estimates of the schematic slices |
| `layout/` | the klayout.db script of the drawn core and its picture |
| `benches/` | ngspice decks for the benches of `signoff/fourpath.toml`, `signoff/core.toml` and `crossings/crossings.toml`; the four-slice `core.sp` serves as the comparator bench of both sign-off configurations, and `comparator.sp`, one schematic slice, runs at the crossings. `model_loop.sp`, `model_phases.sp` and `model_comparator.sp` are the model bench's block decks. `fp_testmode_tb.sv` and `fp_testmode_reset_tb.sv` are the Icarus benches of the test logic |
| `rtl/` | the test-mode logic |
| `model/` | the real-number model of the loop and its ideal parameter file |
| `scripts/` | the bitstream and SNDR measurements, the worst-case picks of the bench decks (`pick.py`), the model bench (`model_bench.py`) and the model runner, the finger merge of the core's extraction, the behavioural loop calculation and the script that runs the logic benches |
| `flow/` | the OpenROAD flow configuration, SDC and script of the test logic |
| `signoff/` | the sign-off configurations, their locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners, outside the sign-off |
| `tests/` | unit tests, their cases and the planted faults |
| `doc/` | the design review table, the drawn core, the model and its figures, the sine runs, the crossings, the cost of a run and the design failures met |
