# fp_ota: input noise set by the folding sinks

A .noise run of the open-loop OTA at tt gave 90 nV/rtHz at 100 kHz and 22 nV/rtHz at 32 MHz. The NMOS sinks gave 64% of it at 32 MHz and 84% at 100 kHz, as weak-inversion devices carrying half the tail plus a 30 uA output branch, with the 1/f noise of short common-mode sinks on top.

The sinks and the top PMOS sources are now long (L = 4 um) and in strong inversion, and the output branch is 15 uA. This gives 13 to 15 nV/rtHz from 1 to 10 MHz and about 20 nV/rtHz at 100 kHz over the corners. The 8 nV/rtHz target is not met. More pair current lowers it, but 70 uA of tail already leaves INT2 at 60.5 deg on the stability bench at ss_hot, and that row binds.
