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

RESULTS_TABLE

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
