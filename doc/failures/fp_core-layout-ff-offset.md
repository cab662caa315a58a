# fp_core layout: 1 mV does not decide at ff_hot

The signed-off core passes core_delay at ss_hot (2.445 ns), but the core bench run at ff_hot, outside the sign-off, found comparator 3 missing both decisions and the other three taking 2.04 to 2.20 ns, slower than at tt. A ramp run of the ff_hot netlist (comparator 0 clocked every period, the differential input rising about 0.4 mV a period) put its trip point between +1.19 and +1.61 mV.

The cause is not found yet. xp and xn have the same area and perimeter on every layer and the same junction areas, and their shapes lie equally close to tail within 2.5 um. The extraction still gives 0.15 fF more from tail to xn than to xp, but adding that 0.15 fF between xp and tail in the ff_hot netlist did not bring the trip point below +1.61 mV, so that imbalance is not what shifts it. The ramp cannot tell an offset from a memory of the last decision, since every step there follows a low decision.

Not fixed. The next step is a ramp in both directions at ff_hot on the extracted and on the schematic core, to separate offset from hysteresis, and then a look at the nets that hold the last bit (held, held_b, Q, QB) near the StrongARM. The open item is core-offset in signoff/pending.
