testmode: production test with the input pins 0.3 V off balance through 10 kOhm
* Open test gates would pass about 0.3 V / 0.6 V of full scale, about 85 ones, so this
* drive shows gates that fail to close. Closed 100 Ohm gates move the count by 0.3 bit.
.param level=0.5 ten=50n test=1 rsrc=10k
.include top_rig.inc

* TEST LOGIC
* fp_testmode in Icarus on the gated clock; vectors are listed most significant bit first.
Abridge [DOUT TEST EN GCLK] [dout_d test_d en_d gclk_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
Alogic [dout_d test_d en_d gclk_d] [tdone_d tpass_d tc7_d tc6_d tc5_d tc4_d tc3_d tc2_d tc1_d tc0_d] fp_testmode
.model fp_testmode d_cosim simulation="ivlng" sim_args=["$ROOT/build/fp_testmode_cosim.vvp"]
Aout [tdone_d tpass_d tc7_d tc6_d tc5_d tc4_d tc3_d tc2_d tc1_d tc0_d] [tdone tpass tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0] logic_out
.model logic_out dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p

.save v(tdone) v(tpass) v(tc0) v(tc1) v(tc2) v(tc3) v(tc4) v(tc5) v(tc6) v(tc7) i(Vsup) v(xdut.o1p) v(xdut.o1n)
.tran 100p 2.7u 0 1n

* INTEGRATOR OFFSET
* An analog figure beside the count, so that mismatch samples can be told apart.
.meas tran int1_mv avg par('1e3*(v(xdut.o1p)-v(xdut.o1n))') from=1.6u to=2.6u

* VERDICT
* A run whose logic never finished reads 1000 above the count, so it can't pass.
.meas tran done find v(tdone) at=2.69u
.meas tran pass find v(tpass) at=2.69u
.meas tran b0 find v(tc0) at=2.69u
.meas tran b1 find v(tc1) at=2.69u
.meas tran b2 find v(tc2) at=2.69u
.meas tran b3 find v(tc3) at=2.69u
.meas tran b4 find v(tc4) at=2.69u
.meas tran b5 find v(tc5) at=2.69u
.meas tran b6 find v(tc6) at=2.69u
.meas tran b7 find v(tc7) at=2.69u
.meas tran count param='floor(b0+2*b1+4*b2+8*b3+16*b4+32*b5+64*b6+128*b7+0.5) + 1000*(1-floor(done+0.5))'

.end
