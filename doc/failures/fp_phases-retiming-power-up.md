# fp_phases: retiming stages were not cleared at power-up

The four retiming stages hold the phase of the open window, and each non-overlap gate opens its window once the previous one has closed. While EN is low the counter is held in a known state and the non-overlap gates hold every window low.

The retiming flops had no clear, so their state after power-up was random and reached the windows as soon as EN rose. If EN rose ahead of the first clock edge while two stages that are not neighbours held a one (W0 and W2), each of their non-overlap gates saw its previous window closed. Both windows then opened together until the first clock edge, and two feedback paths reached the virtual grounds at once.

The phases bench has a second transient for this case. Retiming stages 0 and 2 start high (`.ic` on their outputs and internal nodes), EN rises at 2 ns and the first clock edge comes at 12 ns. powerup_overlap_ps is the longest time for which two paths are on together, taken from the second highest of the four steering signals.

We now clear the retiming latches with EN. The NAND that closes each latch's hold loop forces qn high while EN is low, and the hold gate, which is on because the clock stands low, passes it to the latch node and so clears the output. The counter is cleared to 00 in its master in the same way. EN stays on the non-overlap gates, so the windows are held low even before the latches have cleared.

## Results

Schematic `signoff sim` runs of the phases bench on the old and the new fp_phases:

| Corner | powerup_overlap_ps before | powerup_overlap_ps after |
|---|---|---|
| tt | 9336 | 0 |
| ss_hot | 9396 | 0 |
| ss_cold | 9459 | 0 |
| ff_hot | 9306 | 0 |

The project row powerup_window_overlap (at most 0 ps) covers the case at every corner.
