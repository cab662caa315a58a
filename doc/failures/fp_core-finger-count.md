# fp_core: extracted device count tripled the whole-circuit cost

## Failure

The first drawing of fp_core used fingers of at most 3 um in the NMOS row and 4 um in the PMOS row. Magic lists each finger as a transistor, so the extraction held 1100 transistors against the schematic's 372. With that core in the whole circuit, a density run at tt and level 0.5 took 2,723 s of CPU against 1,239 s with the schematic core (144 and 143 ones, the same loaded machine), which put the sign-off further from its budget.

## Cause

The device loads are about three quarters of a whole-circuit run, and they scale with the number of transistors. The switch slices carry 223 of the 275 fingers of a slice, mostly in wide steering drivers and transmission gates (16 um to 24 um in 4 to 8 fingers).

## Fix

Both rows are 8 um tall, and the switch slices use fingers of up to 8 um (the transmission gates' 10 um NMOS in two). The comparator keeps its fingers and its common-centroid pair. The shorter switch slots left too few met2 columns for the bridges, so each switch slot keeps two spare columns. The core extracts to 660 transistors, passes DRC and LVS, and core_delay at ss_hot reads 2.432 ns (was 2.445 ns). The area grew from 17040 um² to 21521 um².
