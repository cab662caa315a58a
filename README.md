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
 INP/INN -> fp_input (Rin, dummy gates, test short) -> INT1 --R2--> INT2 (C2 + Rz) --> 4 x fp_comparator
                                                        ^            ^                     |
            4 x fp_dacres legs on VREFP/VREFN, steered straight, crossed or parked <--------+
            by 4 x fp_fbswitch in their windows
 CLK -> fp_phases: NAND(EN) gate, Johnson counter, NOR decode, retiming flops, non-overlap
        -> windows W0..W3, comparator clocks CK0..CK3, DOUT, GCLK -> rtl/fp_testmode.sv
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone (`signoff run
signoff/fourpath.toml` on 8 cores, 2026-12-23). Every block is simulated from its SPICE schematic
with estimated wire loads; nothing is drawn or extracted yet. Worst values are over the corners that
the row names, and over both mismatch samples where the row has them. The rows marked `signoff sim`
come from `signoff sim` at the four corners after that run, once the stability and phases benches
loaded the integrators and switches with the real fp_input and fp_dacres cells in place of copied
resistor sizes.

| Row | Limit | Worst | Corners | Netlist |
|---|---|---|---|---|
| Ones in 128 bits after 1.5 us, +0.5 of full scale | 91 to 101 | 95 (95 to 96) | tt, ss_hot, ss_cold, ff_hot | schematic |
| Same, after 500 ns (stretch) | 91 to 101 | 95 (95 to 96) | every corner | schematic |
| Active power, 1.8 V, 27 C | at most 8 mW | 2.11 mW | tt | schematic |
| Power-down current, clock running | at most 10 uA | 0.43 uA | ff_hot | schematic |
| Ones-density error at -0.5, 0, +0.5, 192 bits | at most 3% of span | 1.56% | every corner, 2 samples | schematic core (the row wants the extracted core) |
| Comparator clock to output, 1 mV | at most 2.5 ns | 1.61 ns | ss_hot | schematic (the row wants extraction) |
| Test-mode count, d_cosim logic | 60 to 68 | 63 to 65 | every corner, 2 samples | schematic |
| Window overlap at the switch gates | at most 0 ps | 0 ps | every corner | schematic |
| Longest window gap | at most 10% of a window | 4.50% | every corner | schematic, `signoff sim` |
| INT1, INT2 differential phase margin | at least 60 deg | 77.1 and 65.0 deg | every corner | schematic, `signoff sim` |
| INT1, INT2 common-mode phase margin | at least 45 deg | 90.5 and 68.9 deg | every corner | schematic, `signoff sim` |
| Bias start-up from zero current | at most 500 ns | 186 ns | every corner | schematic |
| Test-gate on-resistance (project row) | at most 100 Ohm | 86 Ohm | every corner | schematic |
| SNDR, -6 dBFS, 100 kHz, 1 MHz band | at least 62 dB | not built | | model |
| Model against transistors, ones density | at most 2.5% | not built | tt | model |
| Test-logic bench, reset test, flow | | not built | | |

The test logic is outside the transistor runs. Its power-down leakage is 0.53 uA from the kit's
sky130_fd_sc_hd ff_100C_1v95 Liberty after a plain synthesis (`make logic-leakage`, OpenSTA's
`report_power`), so the whole part draws about 0.96 uA against 10 uA.

No noise estimate of the modulator has been made yet. A `.noise` run of the open-loop fp_ota during
design (schematic, outside the sign-off) gave 13 to 15 nV/rtHz from 1 to 10 MHz, against 8 nV/rtHz
in the plan's budget.

One whole-circuit run of 3.1 us (the density bench at tt) takes about 700 s of one core, and
the whole `.ci/run` took 54 minutes on 8 cores (389 core-minutes in ngspice). On a
machine with 2 cores the same run would exceed CI's 120 minutes, so later work must cut the cost of
a whole-circuit run (device count of fp_phases and fp_fbswitch, time step) before more rows are added.

What is not met or not built is listed, with its reason, in `signoff/pending`.

## Design notes

- The loop values follow the plan's coefficient table with RC centred at 1.05 of nominal: Rin =
  Rdac1 = 20 kOhm, C1 = 1.657 pF, R2 = 32.7 kOhm, C2 = 0.476 pF in series with Rz = 9.2 kOhm,
  Rdac2 = 76.5 kOhm. Rin and Rdac1 are 4.4 um wide for 0.06% sigma each.
- No switch passes a reference level. Each leg is tied to VREFP or VREFN and steered at its
  virtual-ground end, straight, crossed or parked at VCM, so no resistor end floats.
- INT1 runs its own OTA, fp_ota1, at about twice the current of INT2's fp_ota. INT1 passes the whole
  leg current through C1, while INT2's phase margin with Rz limits fp_ota's transconductance. In a
  900 ns whole-circuit transient at tt during design (schematic), the virtual ground of INT1 still
  moved about 50 mV in windows where input and feedback legs add.
- The comparator clocks rise 4.45 to 4.77 ns before their windows open (phases bench at the four
  corners during design, schematic), not half a period, because the window chain is longer than the clock chain. The model must take these
  figures.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, -40 to 105 C |
| INP, INN | in | differential input, common mode 0.6 V, full scale ±0.6 V |
| VREFP, VREFN | in | reference pair, 0.9 V and 0.3 V |
| CLK | in | 128 MHz master clock |
| EN | in | high to run; low stops the clock at its first gate and leaves no static current path |
| TEST | in | test mode: shorts the pin side of Rin to VCM |
| D0..D3 | out | path bits, 32 MHz each |
| DOUT | out | interleaved bitstream, 128 MHz, steady at the rising master edge |
| GCLK | out | gated master clock, which runs the test logic |
| TCOUNT[7:0], TPASS, TDONE | out | test count, verdict and done, from `rtl/fp_testmode.sv` |

## Use

The project needs ngspice 45 with d_cosim and Icarus's libvvp, Icarus Verilog, Python 3 with
NumPy and pytest, the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool.
Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off.

    make run     # the whole modulator at tt: ones count, then the 128 bits after 1.5 us
    make test    # unit tests of the bitstream measurement

`make signoff` runs `signoff run signoff/fourpath.toml` on every core, and `.ci/run` does all of
it from a clean clone.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit for each block; `fp_int1`, `fp_int2`, `fp_core` and `fp_top` are the levels above the leaf cells |
| `benches/` | ngspice decks, one for each bench of `signoff/fourpath.toml` |
| `rtl/` | the test-mode logic |
| `scripts/` | the bitstream measurement |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | the design review table and the design failures met |
