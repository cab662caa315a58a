# fp_phases and fp_fbswitch: window width mismatch

The phases bench at tt, run with the kit's mismatch switched on for six seeds, gave window widths that differed from their sample's mean by 9.6 ps rms (up to 26 ps), against 4 ps a sigma. Each window opens through one retiming flop, non-overlap gate and slice interlock and closes through another set, so every device on these paths adds its own delay error. The logic had been sized for speed with devices of 0.5 to 2 um at L = 0.25 um.

We widened every device between the master latch and the transmission-gate drivers: the slave path of the flops, the non-overlap NAND3 and window drivers in fp_phases, and the window inverters, NAND3 gates and gate drivers in fp_fbswitch. Over ten seeds the deviation fell to 2.7 ps rms (1.8 ps at the fp_phases outputs), and the gap stayed near 233 ps at tt.
