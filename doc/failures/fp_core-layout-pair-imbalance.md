# fp_core layout: comparators decided 1 mV wrongly

The first LVS-clean core routed outp, outn, xp and xn through the channel like any other net. Its extraction gave outp 30.7 fF against outn 28.3 fF, and the core bench at ss_hot found none of the four comparators deciding +1 mV after -1 mV. Balancing only the totals was not enough: a later drawing with xp and xn within 0.3 fF still failed, because the couplings to the nets that swing at the start of a decision (reset and tail) differed by up to 0.2 fF between the two sides.

These four nets now take shielded tracks next to the rows, each of their risers spans its whole group of tracks, and their bridges sit in a clear strip about the centre line. In the final extraction reset couples 0.361 fF to each of xp and xn. tail still couples 0.15 fF more to xn than to xp, which the ABBA order leaves (xn drains the inner halves), and the bench decides every 1 mV step correctly with it.
