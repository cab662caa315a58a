testgate: on-resistance of both test gates that short the pins to VCM
* Each pin is driven through 10 kOhm from a full-scale source left on it by a tester,
* INP from 0.9 V and INN from 0.3 V, so the two gate currents cancel in VCM.
Vsup vdd_src 0 {vdd}
Rsup vdd_src VDD 0.5
Vcm vcm_src 0 0.6
Rcm vcm_src VCM 100
Vvg vg_src 0 0.6
Rvgp vg_src VGP 10
Rvgn vg_src VGN 10
Vpinp pinp_src 0 0.9
Rpinp pinp_src INP 10k
Vpinn pinn_src 0 0.3
Rpinn pinn_src INN 10k
Ven en_src 0 {vdd}
Ren en_src EN 1k
Vtest test_src 0 PULSE(0 {vdd} 50n 1n 1n 1 2)
Rtest test_src TEST 1k

XDUT VDD 0 EN TEST VCM INP INN VGP VGN fp_input

.tran 100p 100n

* GATE CURRENTS
* Current into each pin less the share through Rin, against the drop across its gate.
.meas tran vinp find v(INP) at=95n
.meas tran vinn find v(INN) at=95n
.meas tran vcm find v(VCM) at=95n
.meas tran vvgp find v(VGP) at=95n
.meas tran vvgn find v(VGN) at=95n
.meas tran ron_p_ohm param='(vinp - vcm)/((0.9 - vinp)/1e4 - (vvgp - 0.6)/10)'
.meas tran ron_n_ohm param='(vcm - vinn)/((vinn - 0.3)/1e4 + (vvgn - 0.6)/10)'

.end
