sine_fine: -6 dBFS tone from EN rising, for SNDR over 1 MHz, at reltol 1e-4
.include sine_rig.inc

* The sine bench's second tolerance. SNDR still moves between 3e-4 and 1e-4, so
* the two runs together give an estimate of the converged figure.
.options reltol=1e-4 trtol=7 xtrtol=7
.end
