# fp_fbswitch: gap too long from weak gate drive

The first slice drove each gate pair straight from a NOR3 with L = 0.25 um devices. The phases bench at tt gave a 420 ps gap (5.7% of a window), and a probe of the internal nodes showed the steering NOR3 rising in about 500 ps into the 60 fF of four transmission-gate halves. The interlock made the opening path four gates long against three for closing.

Every gate pair is now driven by a NAND3 and two wide inverters, and the steering gates take the window through two extra inverters, so that a path closes later and the interlock costs about one gate. The gap became 231 ps at tt and 346 ps at ss_hot, with the park and steering gates still about 200 ps apart.
