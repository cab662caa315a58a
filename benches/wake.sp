wake: +0.5 of full scale from EN rising
.param level=0.5 ten=50n test=0 rsrc=50
.include top_rig.inc

.save v(CLK) v(EN) v(DOUT) v(vin_p) v(vin_n) v(vref_p) v(vref_n) i(Vsup)
.save v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
.tran 100p {ten + 1.5u + 130*period} 0 1n

* POWER OVER THE COUNTED BITS
.meas tran idd_avg avg i(Vsup) from={ten + 1.5u} to={ten + 1.5u + 128*period}
.meas tran power_mw param='-idd_avg*vdd*1e3'

* One run only: in batch mode ngspice would simulate the deck a second time
* after the control section, so it ends with quit.
.control
run
set wr_singlescale
set wr_vecnames
wrdata bits.txt v(CLK) v(EN) v(DOUT) v(vin_p) v(vin_n) v(vref_p) v(vref_n)
quit
.endc
.end
