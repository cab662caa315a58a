INT2 response to an Rdac2 current step, with its real loads
.include ../cells/fp_core.spice
.include ../cells/fp_int1.spice
.include ../cells/fp_int2.spice

* SUPPLY, ENABLE AND REFERENCES
Vdd VDD 0 {vdd}
Ven ensrc 0 {vdd}
Ren ensrc EN 1k
Vrefp refpsrc 0 0.9
Rrefp refpsrc VREFP 10
Vrefn refnsrc 0 0.3
Rrefn refnsrc VREFN 10
Xdiv VDD 0 EN VREFP VREFN VCM fp_refdiv
Xbias VDD 0 EN IB1 IB2 fp_bias
Vib2 IB2 IB2M 0

* INT1
* The input pins sit at VCM. INT1 drives R2 with its own closed-loop output
* impedance and keeps IB1 loaded as in the part.
Xin VDD 0 EN 0 VCM VCM VCM G1P G1N fp_input
Xint1 VDD 0 EN IB1 VCM G1P G1N O1P O1N fp_int1
CWO1P O1P 0 10f  ; fp_top wire estimate
CWO1N O1N 0 10f

* INT2
Xint2 VDD 0 EN IB2M VCM O1P O1N G2P G2N O2P O2N fp_int2

* DC HOLD
* Neither integrator has a DC path of its own. A 1 H choke from VCM plus half the
* output difference sets each operating point, and passes under 2 nA of change in
* the run. INT2 is held 30 mV off balance so that comparator 0 has a bit to hold.
Eh1p H1P VCM O1N O1P 0.5
Eh1n H1N VCM O1P O1N 0.5
Lh1p H1P G1P 1
Lh1n H1N G1N 1
Eh2p H2P VCM O2N O2P 0.5
Eh2n H2N VCM O2P O2N 0.5
Vh2p H2P H2PO -15m
Vh2n H2N H2NO 15m
Lh2p H2PO G2P 1
Lh2n H2NO G2N 1

* FEEDBACK PATHS
* Path 0 is steered straight, paths 1 to 3 are parked. Bits and windows are held
* at the levels of the phase generator and comparator drivers.
Vwon wonsrc 0 {vdd}
Rwon wonsrc W0 50
Vwoff woffsrc 0 0
Rwoff woffsrc WOFF 50
Vbitlow bitlow 0 0
Vbithigh bithigh 0 {vdd}
Xsw0 VDD 0 EN W0 bitlow bithigh VCM L1P0 L1N0 L2P0 L2N0 G1P G1N G2P G2N fp_fbswitch
* inner wire estimates of the slices, by hierarchical name
XWsw0 0 Xsw0.straightn Xsw0.crossn Xsw0.parkn Xsw0.straightp Xsw0.crossp Xsw0.parkp fp_fbswitch_wires
Xdac0 0 VREFP VREFN L1P0 L1N0 L2P0 L2N0 fp_dacres
Xsw1 VDD 0 EN WOFF bitlow bithigh VCM L1P1 L1N1 L2P1 L2N1 G1P G1N G2P G2N fp_fbswitch
XWsw1 0 Xsw1.straightn Xsw1.crossn Xsw1.parkn Xsw1.straightp Xsw1.crossp Xsw1.parkp fp_fbswitch_wires
Xdac1 0 VREFP VREFN L1P1 L1N1 L2P1 L2N1 fp_dacres
Xsw2 VDD 0 EN WOFF bitlow bithigh VCM L1P2 L1N2 L2P2 L2N2 G1P G1N G2P G2N fp_fbswitch
XWsw2 0 Xsw2.straightn Xsw2.crossn Xsw2.parkn Xsw2.straightp Xsw2.crossp Xsw2.parkp fp_fbswitch_wires
Xdac2 0 VREFP VREFN L1P2 L1N2 L2P2 L2N2 fp_dacres
Xsw3 VDD 0 EN WOFF bitlow bithigh VCM L1P3 L1N3 L2P3 L2N3 G1P G1N G2P G2N fp_fbswitch
XWsw3 0 Xsw3.straightn Xsw3.crossn Xsw3.parkn Xsw3.straightp Xsw3.crossp Xsw3.parkp fp_fbswitch_wires
Xdac3 0 VREFP VREFN L1P3 L1N3 L2P3 L2N3 fp_dacres
CWW0 W0 0 15f  ; fp_top wire estimate
CWWOFF WOFF 0 45f

* COMPARATORS
* Comparator 0 holds its decision with its clock high, the other three are in reset.
* Each Q and QB carries about 20 fF in place of its slice, the DOUT mux and the D pin.
Vckh ckhsrc 0 {vdd}
Rckh ckhsrc CKH 50
Vckl cklsrc 0 0
Rckl cklsrc CKL 50
Xcmp0 VDD 0 EN CKH O2P O2N Q0 QB0 fp_comparator
XWcmp0 0 Xcmp0.reset Xcmp0.tail Xcmp0.xp Xcmp0.xn Xcmp0.outp Xcmp0.outn fp_comparator_wires
Xcmp1 VDD 0 EN CKL O2P O2N Q1 QB1 fp_comparator
XWcmp1 0 Xcmp1.reset Xcmp1.tail Xcmp1.xp Xcmp1.xn Xcmp1.outp Xcmp1.outn fp_comparator_wires
Xcmp2 VDD 0 EN CKL O2P O2N Q2 QB2 fp_comparator
XWcmp2 0 Xcmp2.reset Xcmp2.tail Xcmp2.xp Xcmp2.xn Xcmp2.outp Xcmp2.outn fp_comparator_wires
Xcmp3 VDD 0 EN CKL O2P O2N Q3 QB3 fp_comparator
XWcmp3 0 Xcmp3.reset Xcmp3.tail Xcmp3.xp Xcmp3.xn Xcmp3.outp Xcmp3.outn fp_comparator_wires
CQ0 Q0 0 20f
CQB0 QB0 0 20f
CQ1 Q1 0 20f
CQB1 QB1 0 20f
CQ2 Q2 0 20f
CQB2 QB2 0 20f
CQ3 Q3 0 20f
CQB3 QB3 0 20f

* A clocked StrongARM with nearly equal inputs has a metastable operating point,
* which would hold neither bit. Comparator 0 starts the transient decided high,
* as the 30 mV on its inputs would decide it.
.ic v(xcmp0.outp)={vdd} v(xcmp0.outn)=0 v(xcmp0.held)={vdd} v(xcmp0.held_b)=0

* FP_CORE WIRE ESTIMATES
CWG1P G1P 0 20f
CWG1N G1N 0 20f
CWG2P G2P 0 20f
CWG2N G2N 0 20f
CWINP O2P 0 12f
CWINN O2N 0 12f

* STEP
* 0.3 V across a replica Rdac2 leg, with a 100 ps edge. Its current is copied
* into G2P and out of G2N, so the step is the corner's Rdac2 current, and the
* legs already on the virtual grounds stand for its source impedance.
Vedge EDGE 0 pulse(0 0.3 1n 100p 100p 1 2)
Xrleg EDGE LEGB 0 sky130_fd_pr__res_high_po w=0.69 l=161.3
Vleg LEGB 0 0
Fstepp 0 G2P Vleg 1
Fstepn G2N 0 Vleg 1

* REPLICAS OF RZ AND C2
* Same sizes as XRZP and XC2P of fp_int2, which must be followed here.
Vrz RZA 0 0.1
Xrz RZA RZB 0 sky130_fd_pr__res_high_po w=1.41 l=38.7
Vrzm RZB 0 0
Vc2 C2A 0 dc 0 ac 1
Xc2 C2A C2B sky130_fd_pr__cap_mim_m3_1 w=16.10 l=16.10
Vc2m C2B 0 0

.control
set num_threads=1

* REPLICA VALUES AND OPERATING POINT
op
let rz_ohm = 0.1/i(Vrzm)
let ib2_ua = -i(Vib2)*1e6
let vcm2 = v(O2P)/2 + v(O2N)/2
let vos2_mv = (v(O2P) - v(O2N))*1e3
ac lin 1 10meg 10meg
let c2_pf = imag(i(Vc2m))/(2*pi*10e6)*1e12

* RISING AND FALLING STEPS
* The edge is centred at 1.05 ns.
save O2P O2N Q0 QB0 Vleg#branch
tran 50p 11.2n
let vd = v(O2P) - v(O2N)
meas tran before find vd at=0.95e-9
meas tran at3 find vd at=4.05n
meas tran at10 find vd at=11.05n
meas tran qhigh find v(Q0) at=0.95e-9
meas tran qblow find v(QB0) at=0.95e-9
meas tran ileg find i(Vleg) at=11.05n
alter @Vedge[pulse] = [ 0 -0.3 1n 100p 100p 1 2 ]
tran 50p 11.2n
let vd = v(O2P) - v(O2N)
meas tran before find vd at=0.95e-9
meas tran at3 find vd at=4.05n
meas tran at10 find vd at=11.05n

* SHARES
let rdac2_kohm = 0.3/tran1.ileg/1e3
let istep_ua = tran1.ileg*1e6
let ideal3 = 2*tran1.ileg*(op1.rz_ohm + 3.0e-9/(ac1.c2_pf*1e-12))
let ideal10 = 2*tran1.ileg*(op1.rz_ohm + 10.0e-9/(ac1.c2_pf*1e-12))
let share_rise_pct = 100*(tran1.at3 - tran1.before)/ideal3
let share_fall_pct = 100*(tran2.before - tran2.at3)/ideal3
let share_rise_10ns_pct = 100*(tran1.at10 - tran1.before)/ideal10
let share_fall_10ns_pct = 100*(tran2.before - tran2.at10)/ideal10
let rz_ohm = op1.rz_ohm
let c2_pf = ac1.c2_pf
let ib2_ua = op1.ib2_ua
let vcm2 = op1.vcm2
let vos2_mv = op1.vos2_mv
let decided = tran1.qhigh - tran1.qblow

* SHARES AND CHECKS FOR THE PICK
* scripts/pick.py takes the smaller share, and gives 0 for a bias that did not
* start, an output off its common mode, an undecided comparator or a small step.
print rz_ohm c2_pf rdac2_kohm istep_ua ib2_ua vcm2 vos2_mv decided
print share_rise_pct share_fall_pct share_rise_10ns_pct share_fall_10ns_pct
.endc
.end
