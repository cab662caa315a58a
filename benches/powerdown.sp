powerdown: supply current with EN low and the clock running
.param level=0.5 ten=1 test=0 rsrc=50
.include top_rig.inc

* The rig's looser tolerances move this leakage figure by 4% and leave a drift
* between the two windows, and they save little on a quiet circuit, so the
* defaults are restored here.
.options reltol=1e-3 trtol=7

.save i(Vsup) i(Vinp) i(Vinn) v(INP) v(INN)
.tran 100p 1.5u 0 1n

* SETTLED CURRENT
* The supply draws about 0.9 mA at the bench's operating point and settles to the
* leakage over several hundred ns. The figure is taken from 1 us on, and the 0.5 us
* before it is printed beside it to show any drift left.
.meas tran idd_early avg i(Vsup) from=0.5u to=1.0u
.meas tran idd_avg avg i(Vsup) from=1.0u to=1.5u
.meas tran idd_early_ua param='-idd_early*1e6'
.meas tran idd_ua param='-idd_avg*1e6'

* INPUT PATH
* With EN low the input still sees Rin, INT1's reset gates and fp_ota1's
* common-mode sense string, and behind them R2, INT2's reset gates and fp_ota's
* string, with fp_resonator's strips from INT1's virtual grounds to INT2's
* outputs beside them. The pin currents are read over the same window as the supply.
.meas tran iinp_avg avg i(Vinp) from=1.0u to=1.5u
.meas tran iinn_avg avg i(Vinn) from=1.0u to=1.5u
.meas tran vin_diff avg par('v(INP)-v(INN)') from=1.0u to=1.5u
.meas tran iinp_na param='-iinp_avg*1e9'
.meas tran iinn_na param='-iinn_avg*1e9'
.meas tran rin_pd_mohm param='vin_diff/(-(iinp_avg-iinn_avg)/2)/1e6'

.end
