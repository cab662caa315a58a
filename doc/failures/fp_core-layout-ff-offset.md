# fp_core layout: 1 mV does not decide at ff_hot

The signed-off core passes core_delay at ss_hot (2.445 ns), but the core bench run at ff_hot, outside the sign-off, found comparator 3 missing both decisions and the other three taking 2.04 to 2.20 ns, slower than at tt. A ramp run of the ff_hot netlist (comparator 0 clocked every period, the differential input rising about 0.4 mV a period) put its trip point between +1.19 and +1.61 mV.

The cause is not fully found. A second ramp, falling, kept Q high down to -0.65 mV and turned it low at -0.99 mV. The two trip points centre on about +0.3 mV and each lies about 1.1 mV from that centre, so the comparator mostly remembers its last decision at ff_hot, while the schematic comparator bench decides 1 mV after the opposite bit at every corner.

- xp and xn have the same area and perimeter on every layer and the same junction areas, and their shapes lie equally close to tail within 2.5 um. Adding the extracted 0.15 fF tail imbalance between xp and tail in the netlist did not move the rising trip point below +1.61 mV.
- A likely path for the memory is the SR latch: while both StrongARM outputs rise, the latch node that holds a one dips, and its wiring couples back into outp or outn (0.40 fF from held_b to outp, 0.52 fF from held to outn). Spacing the gate and drain risers of set_n and rst_n cut these to 0.29 and 0.41 fF but moved both trip points down by about 1 mV instead of closing them, so that drawing was not kept.

The same two ramps on the schematic core (the core bench with --schematic, no wiring) trip between +0.08 and +0.50 mV rising and between -0.08 and -0.50 mV falling at ff_hot, so the circuit alone remembers at most 0.5 mV and the drawn wiring adds the rest.

Not fixed. The next step is to shield the latch nets (held, held_b) from the StrongARM outputs and recheck both ramps at ff_hot. The open item is core-offset in signoff/pending.

The wide-finger drawing (commit 13d0c93, `doc/failures/fp_core-finger-count.md`) still has it. The offset bench (`benches/offset.sp`, bisection to 0.05 mV) gives all four slices 0.80 mV of offset and 0.63 mV of memory at ff_hot, extracted and without mismatch, so they trip at +1.43 mV after a 0 and +0.18 mV after a 1, and the core bench misses all eight decisions there.
