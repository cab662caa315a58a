density: ones density at a DC level
.param level=0.5 ten=50n test=0 rsrc=50
.include top_rig.inc

.save v(CLK) v(EN) v(DOUT) v(vin_p) v(vin_n) v(vref_p) v(vref_n) i(Vsup)
.tran 100p {ten + 1.5u + 194*period} 0 1n

* SUPPLY CURRENT
* An analog figure beside the count, so that mismatch samples can be told apart.
.meas tran idd_avg avg i(Vsup) from={ten + 1.5u} to={ten + 1.5u + 192*period}
.meas tran idd_ua param='-idd_avg*1e6'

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
