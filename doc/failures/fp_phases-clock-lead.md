# fp_phases: comparator clocks led their windows by too much

Each comparator clock CKk rises at the falling master edge in the period before window k. kp and k2 are set for a lead of half a master period (T/2 = 3906 ps) from that clock edge to the opening of window k at the steering gates.

The window edge passed the clock buffers, the retiming flop, the non-overlap NAND3, the window driver and four stages in fp_fbswitch (1.30 ns at tt, 1.79 ns at ss_hot). The clock edge passed only the counter buffers, a NAND3 and a driver (0.71 ns and 0.98 ns). The difference grew from the fast to the slow corners, so no fixed shift of the clock could have removed it.

We changed the clock path as follows:

- The counter steps on the falling edge. The decoded phase is then steady across the rising edge, so each retiming flop became a latch that is transparent while the clock is high. It opens and closes its window on the rising edge, as the flop did.
- CKk is the NOR of the decoded phase and lateb. lateb is the counter clock delayed by six inverters and a NAND with EN, sized so that the falling edge reaches CKk as late as the rising edge reaches the steering gates. Both edges of CKk pass this delay, so the clock stays high for about half a period and falls close to the opening of its window.
- The decoder must settle before lateb falls, or the clock of the window just closed pulses again. In a copy of the phases bench that probed the decoder (schematic, tt and ss_cold) it settled about 0.2 ns ahead. The bench counts such pulses as ck_repeats, which is 0 at every corner.

Note that the delay stands in for the window driver and the slice's gate chain. A change to the gate chain of fp_fbswitch moves the lead, and the delay must follow it.

## Results

Schematic `signoff sim` runs of the phases bench, which now loads the window and clock lines with fp_top's 15 fF, on the old and the new fp_phases. Lead is taken from CKk rising through vdd/2 to path k's steering turning on, and lead_error_ps is the largest distance from 3906 ps over the four paths and two rounds. The comparator delay comes from the comparator bench, whose clock stand-in copies the new last stages.

| Corner | Lead before (ps) | Lead after (ps) | lead_error_ps before | lead_error_ps after | ck_high_ps before | ck_high_ps after | Comparator delay before (ns) | Comparator delay after (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 4488 to 4499 | 3909 to 3913 | 593 | 6.5 | 3977 | 4091 | 1.155 | 1.164 |
| ss_hot | 4716 to 4730 | 3863 to 3868 | 824 | 42.8 | 4010 | 4101 | 1.613 | 1.633 |
| ss_cold | 4679 to 4696 | 3905 to 3910 | 790 | 3.3 | 4009 | 4282 | 1.631 | 1.646 |
| ff_hot | 4412 to 4420 | 3935 to 3939 | 514 | 32.4 | 3960 | 4017 | 1.007 | 1.012 |

The project row comparator_clock_lead (at most 200 ps) covers the lead at every corner.
