.param level=0 ten=50n test=0 rsrc=50
.include top_rig.inc
.param swing=0.5 tone=187.5k

.save v(CLK) v(EN) v(DOUT) v(vin_p) v(vin_n) v(vref_p) v(vref_n)
.tran 100p {ten + 1.5u + 2050*period} 0 1n

* One run only: in batch mode ngspice would simulate the deck a second time
* after the control section, so it ends with quit.
.control
run
set wr_singlescale
set wr_vecnames
wrdata bits.txt v(CLK) v(EN) v(DOUT) v(vin_p) v(vin_n) v(vref_p) v(vref_n)
quit
.endc
