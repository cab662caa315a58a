overload: +1.2 of full scale for 2.5 us, then back to +0.5
.param level=0.5 ten=50n test=0 rsrc=50
.include top_rig.inc
.param kick=0.7 kick_on={ten + 500n} kick_off={ten + 3u}

.save v(CLK) v(EN) v(DOUT) v(vin_p) v(vin_n) v(kick_p) v(kick_n) v(vref_p) v(vref_n)
.save v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
.tran 100p {ten + 4.5u + 130*period} 0 1n

.control
run

* SWINGS IN OVERLOAD AND AFTER
* Differential outputs from the kick to 1.5 us after it, with ten at 50 ns.
let int1 = v(xdut.o1p) - v(xdut.o1n)
let int2 = v(xdut.o2p) - v(xdut.o2n)
meas tran int1_max max int1 from=550n to=4.55u
meas tran int1_min min int1 from=550n to=4.55u
meas tran int2_max max int2 from=550n to=4.55u
meas tran int2_min min int2 from=550n to=4.55u
set wr_singlescale
set wr_vecnames
wrdata bits.txt v(CLK) v(EN) v(DOUT) v(kick_p) v(kick_n) v(vref_p) v(vref_n)
wrdata swings.txt v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
quit
.endc
.end
