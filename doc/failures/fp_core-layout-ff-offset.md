# fp_core layout: 1 mV does not decide at ff_hot

The signed-off core passes core_delay at ss_hot (2.445 ns), but the core bench run at ff_hot, outside the sign-off, found comparator 3 missing both decisions and the other three taking 2.04 to 2.20 ns, slower than at tt. A ramp run of the ff_hot netlist put comparator 0's trip point between +1.19 and +1.61 mV.

The likely cause is the coupling from tail, which rises at the start of every decision, to the X nodes: 3.54 fF to xn against 3.39 fF to xp in the extraction. xn drains the inner halves of the ABBA pair, so the two X nodes do not see the same surroundings, even though every other swinging net now couples to them alike.

Not fixed yet. The next drawing should balance the tail coupling (for instance with a tail stub beside the outer halves' drain risers, checked by extraction) and then rerun the core bench at tt and ff_hot. The open item is core-offset in signoff/pending.
