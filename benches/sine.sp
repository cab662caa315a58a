sine: -6 dBFS tone from EN rising, for SNDR over 1 MHz
.include sine_rig.inc

* The rig's loose tolerances leave the ones counts of the DC benches within a bit,
* but their Newton and truncation errors add a white floor that the loop does not
* shape: at tt they took this bench from 66.1 dB to 50.6 dB. Even ngspice's default
* reltol of 1e-3 cost 2 dB at ss_hot, so the sine runs at 3e-4
* (doc/failures/whole-circuit-tolerance-floor.md).
.options reltol=3e-4 trtol=7 xtrtol=7
.end
