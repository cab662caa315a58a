testgate: on-resistance of the test gates that short the pins to VCM
* The pin is driven from 0.9 V through 10 kOhm, a full-scale source left on it by a tester.
Vsup vdd_src 0 {vdd}
Rsup vdd_src VDD 0.5
Vcm vcm_src 0 0.6
Rcm vcm_src VCM 100
Vvg vg_src 0 0.6
Rvgp vg_src VGP 10
Rvgn vg_src VGN 10
Vpin pin_src 0 0.9
Rpin pin_src INP 10k
Rinn vcm_src INN 10k
Ven en_src 0 {vdd}
Ren en_src EN 1k
Vtest test_src 0 PULSE(0 {vdd} 50n 1n 1n 1 2)
Rtest test_src TEST 1k

XDUT VDD 0 EN TEST VCM INP INN VGP VGN fp_input

.tran 100p 100n

* Current into the pin less the share through Rin, against the drop across the gate.
.meas tran vpin_open find v(INP) at=45n
.meas tran vpin find v(INP) at=95n
.meas tran vcm find v(VCM) at=95n
.meas tran vvgp find v(VGP) at=95n
.meas tran ron_ohm param='(vpin - vcm)/((0.9 - vpin)/1e4 - (vvgp - 0.6)/10)'

.end
