powerdown: supply current with EN low and the clock running
.param level=0.5 ten=1 test=0 rsrc=50
.include top_rig.inc

.save i(Vsup)
.tran 100p 300n

* Leave 100 ns for the start-up transient of the bench's own node charging.
.meas tran idd_avg avg i(Vsup) from=100n to=300n
.meas tran idd_ua param='-idd_avg*1e6'

.end
