# fp_fbswitch: shared steering pull-down kicks the bit lines

A first reduction of the slice shared the window and interlock devices of the straight and crossed NAND3 pull-downs and let Q and QB pick the branch. The comparator bench at tt (schematic) then read Q at up to 1.956 V with VDD at 1.8 V, where the four-gate slice had read 1.808 V. The Q and QB devices had moved to the top of the stack, so their drains were the NAND outputs, and every window edge coupled about 7 fF of gate-drain overlap into the weak comparator drivers.

The straight and crossed gates are separate NAND3 gates again, with the bit in the middle of the stack as before.
