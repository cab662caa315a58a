# fp_core: the drawn core

The core holds the four comparator slices (StrongARM, NOR SR latch and output drivers) and the four feedback-switch slices. `layout/fp_core.py` draws it with klayout.db into `build/gds/fp_core.gds` (`make layout`, part of `make build`), and `signoff/core.toml` judges DRC, LVS, extraction and the core_delay row on it. The GDS is built, not committed. `make picture` renders `doc/fp_core-layout.png`.

![fp_core layout](fp_core-layout.png)

## Floorplan

The four slices are stacked 0.5 um apart, all in the same orientation. Each slice has one NMOS row along its bottom (VSS rail and substrate ties under it) and two blocks above it:

- The comparator block on the left. Its rows run outward from the comparator's centre line, and its PMOS row sits low, so its channel is 26 track levels tall.
- The switch block on the right, 2 um further on. Its channel is taller, and its PMOS row and VDD rail sit above the comparator's, so the rail runs over the comparator to the trunk.

Every device is drawn by one function: fingers of at most 8 um, the gate bar and its contacts on the channel side, and the source and drain straps on met1 beyond the far edge of the diffusion. A terminal on a supply joins the rail directly. Every other terminal has its own met2 column, which rises into the channel to a met1 track. A net with pins in both rows has an NMOS-side track, a PMOS-side track and a met2 bridge between them in its own block. Tracks are packed first-fit, the comparator's nets nearest its paired groups, and the two sides of the SR latch (held, held_b) are never put on neighbouring tracks.

Trunks on met2 run the full height: VSS, VDD, EN, INP and INN on the left, and G2P, G2N, VCM, G1P and G1N right of the switch block, so that the virtual-ground lines never cross a comparator. The right-hand trunks sit 1.5 um apart, with VCM between the two integrators' pairs, because the coupling between the virtual grounds costs INT2's phase margin (`doc/failures/fp_int2-drawn-load-phase-margin.md`).

## Matching

- The input pair is common-centroid: inn_a, inp_a, inp_b and inn_b lie in that order across the centre line (ABBA).
- The regeneration pairs, the reset devices of the X and output nodes and the latch inputs (set_pa, set_n against rst_pa, rst_n) are mirrored about the same line, and the right half is drawn mirrored.
- outp, outn, xp and xn take the tracks next to the rows, each between grounded shields on the VSS trunk. The two nets of a pair share one x extent.
- Each riser of these nets spans its whole group of tracks, whatever track it lands on, so both nets of a pair cross the same neighbours over the same lengths. The outp and outn bridges sit 0.5 um either side of the centre line, no other bridge comes within 1.5 um of them, and xp and xn rise straight from their reset devices.

A first drawing routed these nets like any other, and every comparator decided +1 mV wrongly (`doc/failures/fp_core-layout-pair-imbalance.md`).

## Ports

| Port | Connects | Metal of the label |
|---|---|---|
| VDD, VSS | supplies | met2 trunk, left |
| EN, INP, INN | enable, INT2 outputs | met2 trunk, left |
| VCM, G1P, G1N, G2P, G2N | common mode, virtual grounds | met2 trunk, right |
| CK0 to CK3 | comparator clocks | met1 track of its slice |
| W0 to W3 | windows | met1 track of its slice |
| Q0 to Q3 | path bits | met1 track of its slice |
| L1P0 to L2N3 | leg ends of each path | met1 track of its slice |

## Sign-off

From `signoff run signoff/core.toml -j 2` at commit 0e4e273, with the right-hand trunks spread:

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS | match, 402 devices in netgen's count and 38 ports |
| Extraction, capacitance only | 2667 fF of wiring, 660 transistors (fingers) |
| Area | 22059 um² |
| core_delay at ss_hot, extracted, worst of four | 2.432 ns (limit 2.5 ns) |
| Planted faults core_centroid_wrong_side and core_comparator_inputs_swapped | caught by LVS and by core_delay |

The core bench (`benches/core.sp`) drives each comparator clock through the phase generator's last two stages and each window through its EN gate and driver. The four comparators decide in turn, one master period apart, on a 1 mV input behind 300 Ohm that changes sign every four periods. Each comparator is loaded by its own switch slice, its fp_dacres legs and 35 fF at Q, and the virtual grounds are held at 0.6 V through 200 Ohm. The delay of each comparator is the later of its Q and QB edges after opposite decisions. The four delays agree within 0.5 ps.

The same bench outside the sign-off, extracted, at the other corners of the configuration:

| Corner | Result |
|---|---|
| tt | 1.726 ns, all four within 0.3 ps |
| ff_hot | comparator 3 misses both decisions, the others take 2.04 to 2.20 ns |

The slow ff_hot decisions come from a memory of the last bit, and the wide-finger drawing misses all eight decisions of the core bench there. The offset bench (`benches/offset.sp`, a bisection to 0.05 mV of each slice's trip point after a 0 and after a 1) puts all four slices of the wide-finger drawing at 0.80 mV of offset and 0.63 mV of memory at ff_hot, extracted and without mismatch, so they trip at +1.43 mV after a 0. The first drawing gave 0.075 mV and no memory at tt on the same bench. For the first drawing: Ramp runs of the ff_hot netlist (comparator 0 clocked every period, differential input moving about 0.4 mV a period) put the trip point between +1.19 and +1.61 mV after low decisions and between -0.65 and -0.99 mV after high ones, so 1 mV after the opposite bit is too little there. Its cause is not fully found (`doc/failures/fp_core-layout-ff-offset.md`), and it is listed in `signoff/pending` as core-offset. It is small against the pair's own offset sigma (5.3 mV), which the loop shapes, but the bench needs it below 1 mV at every corner.

Extracted wiring of the comparator nets, ss_hot netlist of the wide-finger drawing's first sign-off run (the trunk change left every slice as it was):

| Net | fF | Net | fF |
|---|---|---|---|
| xp | 12.49 | xn | 12.64 |
| outp | 16.14 | outn | 16.11 |
| held | 16.85 | held_b | 19.08 |
| Q0 | 13.8 | QB0 | 12.9 |

## Finger count

The extraction lists every finger as a transistor of its own, so its device count sets the CPU of every whole-circuit run. The first drawing used fingers of at most 3 um (NMOS) and 4 um (PMOS) and extracted to 1100 transistors, three times the schematic's 372. A density run at tt, level 0.5, took 2,723 s of CPU with that core against 1,239 s with the schematic core (144 and 143 ones). The rows are now 8 um tall and the switch slices use fingers of up to 8 um, with two spare met2 columns a device for the bridges, which the shorter slots would otherwise leave too few. The comparator's devices keep their fingers. The core now extracts to 660 transistors (`doc/failures/fp_core-finger-count.md`).

## Wire estimates of the schematic cells

LVS refuses ideal elements, so the wire estimates do not sit inside fp_core, fp_comparator or fp_fbswitch. They are subcircuits in `cells/fp_core.spice`. The whole circuit (fp_top) runs the extracted core and carries no estimate of its inner wiring.

| Estimate | Used by |
|---|---|
| fp_comparator_wires: reset 2 fF, tail, xp, xn 3 fF, outp, outn 2 fF | phases and the schematic slice bench `benches/comparator.sp` |
| fp_fbswitch_wires: straightn, crossn, parkn, straightp, crossp, parkp 3 fF | int2step, phases, `benches/comparator.sp` |

The stability bench loads the integrators with the extracted core and carries none of these estimates.

These benches instantiate the schematic slices directly, so each carries one wire line per slice, attached by hierarchical name (`Xcmp.reset`).

## Feedback switch slice

The interlock NOR2 and its stage were removed from fp_fbswitch. Parking now waits for both steering PMOS gate lines in one park gate, whose two crossed branches load the straight and crossed lines alike. A slice has 62 devices (was 64), and the core 248 switch devices (was 256) and 372 in all.

Phases and comparator benches, schematic, `signoff sim signoff/fourpath.toml` with the inner wire estimates still inside the cells:

| Corner | Gap, 64 devices | Gap, 62 devices | Width spread, 64 / 62 | Park margin, 64 / 62 | Comparator delay, 64 / 62 |
|---|---|---|---|---|---|
| tt | 3.05% | 2.38% | 0.66 / 0.65 ps | 160 / 151 ps | 1.155 / 1.155 ns |
| ss_hot | 4.50% | 3.48% | 0.66 / 0.85 ps | 229 / 215 ps | 1.613 / 1.613 ns |
| ss_cold | 3.92% | 2.97% | 0.37 / 0.19 ps | 223 / 208 ps | 1.631 / 1.631 ns |
| ff_hot | 2.64% | 2.08% | 0.98 / 0.98 ps | 133 / 127 ps | 1.007 / 1.007 ns |

Window overlap is 0 ps at every corner in both. We read the shorter gap as a faster un-park edge, which the next path's steering waits for: the park node now carries the drain of a 4 um stack device instead of a 24 um one.

## Comparator offsets

`make offsets` runs the offset bench (`benches/offset.sp`) on the extracted core with ten mismatch samples at tt. Each slice decides, in turn, a preset -60 mV, a rising trial, a preset +60 mV and a falling trial, and ten halvings of ±25.6 mV find both trip points to 0.05 mV. The offset is their mean and the memory of the last bit half their difference. `scripts/offsets.py` collects the figures of every sample into a CSV; `doc/comparator_offsets_tt.csv` is its output for the run below, kept for the model.

The figures below come from one run of all ten samples at commit 1930bbd (wide-finger drawing, extracted), 57 minutes of CPU in all on four cores. An earlier run of the same drawing (commit 13d0c93, offset bench of commit b6b57cb) was stopped after six samples; those six came out the same to the last digit.

| Sample | Slice 0 (mV) | Slice 1 (mV) | Slice 2 (mV) | Slice 3 (mV) | Memory, largest (mV) |
|---|---|---|---|---|---|
| 1 | 2.500 | 2.225 | -10.925 | 6.050 | -0.075 |
| 2 | -6.650 | 2.250 | -1.350 | -8.300 | -0.125 |
| 3 | -1.575 | -6.450 | -2.625 | 2.475 | -0.175 |
| 4 | 0.725 | -0.650 | -2.650 | 2.750 | -0.075 |
| 5 | 1.600 | -4.425 | -13.550 | -8.200 | -0.125 |
| 6 | -8.075 | 9.475 | 4.900 | -2.375 | -0.150 |
| 7 | -0.750 | 4.575 | 11.500 | 3.750 | -0.050 |
| 8 | -6.925 | 4.450 | 16.100 | 7.400 | -0.075 |
| 9 | 3.775 | -9.975 | -8.300 | 1.425 | -0.100 |
| 10 | -1.650 | 7.450 | -1.650 | 2.200 | -0.125 |

Over the 40 slices the offsets have a mean of -0.24 mV and a standard deviation of 6.44 mV, against the 5.3 mV sigma expected of the input pair alone. The run also draws the mismatch of the StrongARM's other devices and of the latch; how much each adds was not separated. The largest is 16.1 mV (sample 8, slice 2). The loop shapes a comparator offset as it does the quantisation error, and the model takes these figures per path. The memory of the last bit lies between -0.175 and +0.05 mV at tt, and is negative in most slices (the trip point after a 0 lies below the one after a 1). Without mismatch the first drawing gave 0.075 mV and no memory at tt.
