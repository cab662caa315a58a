model loop blocks: integrator steps, OTA gains, leg values and front-end noise
.include header.spice
.include cells.spice
.include levels.spice
* options of the bench's retries, written by scripts/model_bench.py
.include loop_options.spice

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

* INPUT
* INN sits at VCM and INP at VCM plus the noise run's source, so the source is
* the differential input.
Vin INPIN VCM dc 0 ac 1
Vinn INNPIN VCM 0
Xin VDD 0 EN 0 VCM INPIN INNPIN G1P G1N fp_input

* INT1
* Each integrator is its OTA and its own network, with a zero source in each
* gate line. With every source at zero this is fp_int1 and fp_int2 exactly.
Xota1 VDD 0 EN IB1 VCM GP1 GN1 O1P O1N fp_ota1
Xnet1 VDD 0 EN G1P G1N O1P O1N fp_int1_network
Vdp1 GP1 G1P dc 0 ac 0
Vdn1 G1N GN1 dc 0 ac 0
CWO1P O1P 0 10f  ; fp_top wire estimate
CWO1N O1N 0 10f

* INT2
Xota2 VDD 0 EN IB2M VCM GP2 GN2 O2P O2N fp_ota
Xnet2 VDD 0 EN O1P O1N G2P G2N O2P O2N fp_int2_network
Vdp2 GP2 G2P dc 0 ac 0
Vdn2 G2N GN2 dc 0 ac 0

* DC HOLD
* Neither integrator has a DC path of its own. A choke from VCM plus half the
* output difference sets each operating point. It is 1 GH in the small-signal
* runs, open from 100 Hz up, and 1 H in the step run, where 1 GH stalls the
* time step. INT2 is held 30 mV off balance so that comparator 0 has a bit to hold.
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

* The chokes leave INT2's common mode free in the operating point, and at some
* mismatch samples Newton settles it near 0.77 V, which the loop never visits.
.nodeset v(O2P)=0.585 v(O2N)=0.615 v(O1P)=0.6 v(O1N)=0.6

* FEEDBACK PATHS
* Path 0 is steered straight, paths 1 to 3 are parked, as in a window of path 0.
Vwon wonsrc 0 {vdd}
Rwon wonsrc W0 50
Vwoff woffsrc 0 0
Rwoff woffsrc WOFF 50
Vbitlow bitlow 0 0
Vbithigh bithigh 0 {vdd}
Xsw0 VDD 0 EN W0 bitlow bithigh VCM L1P0 L1N0 L2P0 L2N0 G1P G1N G2P G2N fp_fbswitch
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
* Comparator 0 is clocked at 0.2 ns and holds its decision on the 30 mV that
* INT2 is held at, the other three are in reset. An initial condition on its
* latch instead stalled the step run at some mismatch samples. Each Q and QB
* carries about 20 fF for the DOUT mux and the D pin.
Vckh ckhsrc 0 pulse(0 {vdd} 0.2n 100p 100p 1 2)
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

* FP_CORE WIRE ESTIMATES
CWG1P G1P 0 20f
CWG1N G1N 0 20f
CWG2P G2P 0 20f
CWG2N G2N 0 20f
CWINP O2P 0 12f
CWINN O2N 0 12f

* STEPS
* 0.3 V across a replica leg, copied into one virtual ground and out of the
* other: an Rdac2 step into INT2 at 4 ns, once comparator 0 has decided, and an
* Rdac1 step into INT1 at 20 ns, after INT2's record.
Vedge2 EDGE2 0 pulse(0 0.3 4n 100p 100p 1 2)
Xrleg2 EDGE2 LEG2B 0 sky130_fd_pr__res_high_po w=0.69 l=161.3
Vleg2 LEG2B 0 0
Fstep2p 0 G2P Vleg2 1
Fstep2n G2N 0 Vleg2 1
Vedge1 EDGE1 0 pulse(0 0.3 20n 100p 100p 1 2)
Xrleg1 EDGE1 LEG1B 0 sky130_fd_pr__res_high_po w=4.4 l=269.9
Vleg1 LEG1B 0 0
Fstep1p 0 G1P Vleg1 1
Fstep1n G1N 0 Vleg1 1

* LEG VALUES
* One set of legs for each path and one input pair, each end held at 0.6 V
* through its own ammeter. Each is a mismatch draw of its own.
Vmid MID 0 0.6
Xlegs0 0 VREFP VREFN M1P0 M1N0 M2P0 M2N0 fp_dacres
Xlegs1 0 VREFP VREFN M1P1 M1N1 M2P1 M2N1 fp_dacres
Xlegs2 0 VREFP VREFN M1P2 M1N2 M2P2 M2N2 fp_dacres
Xlegs3 0 VREFP VREFN M1P3 M1N3 M2P3 M2N3 fp_dacres
Vm1p0 M1P0 MID 0
Vm1n0 MID M1N0 0
Vm2p0 M2P0 MID 0
Vm2n0 MID M2N0 0
Vm1p1 M1P1 MID 0
Vm1n1 MID M1N1 0
Vm2p1 M2P1 MID 0
Vm2n1 MID M2N1 0
Vm1p2 M1P2 MID 0
Vm1n2 MID M1N2 0
Vm2p2 M2P2 MID 0
Vm2n2 MID M2N2 0
Vm1p3 M1P3 MID 0
Vm1n3 MID M1N3 0
Vm2p3 M2P3 MID 0
Vm2n3 MID M2N3 0
Xinlegs VDD 0 EN 0 VCM VREFP VREFN MGP MGN fp_input
Vmgp MGP MID 0
Vmgn MID MGN 0
Xr2legs VREFP MR2 0 fp_r2_replica
Vmr2 MR2 MID 0

* RESONATOR
* Each side from 0.1 V off MID into its ammeter, as INT2's outputs drive it.
Vresh RESH 0 dc 0.7 ac 0
Vresl RESL 0 0.5
Xres 0 MRP MRN RESL RESH fp_resonator
Vmrp MRP MID 0
Vmrn MID MRN 0

.control
set num_threads=1

* OPERATING POINT AND LEGS
* Each leg's value is its drop over its current. The input pair is taken
* without its dummy gates, as the legs are without their steering gates.
op
let ib2_ua = -i(Vib2)*1e6
let vcm = v(VCM)
let vcm2 = v(O2P)/2 + v(O2N)/2
let rdac1p0_ohm = (v(VREFP) - 0.6)/i(Vm1p0)
let rdac1n0_ohm = (0.6 - v(VREFN))/i(Vm1n0)
let rdac2p0_ohm = (v(VREFP) - 0.6)/i(Vm2p0)
let rdac2n0_ohm = (0.6 - v(VREFN))/i(Vm2n0)
let rdac1p1_ohm = (v(VREFP) - 0.6)/i(Vm1p1)
let rdac1n1_ohm = (0.6 - v(VREFN))/i(Vm1n1)
let rdac2p1_ohm = (v(VREFP) - 0.6)/i(Vm2p1)
let rdac2n1_ohm = (0.6 - v(VREFN))/i(Vm2n1)
let rdac1p2_ohm = (v(VREFP) - 0.6)/i(Vm1p2)
let rdac1n2_ohm = (0.6 - v(VREFN))/i(Vm1n2)
let rdac2p2_ohm = (v(VREFP) - 0.6)/i(Vm2p2)
let rdac2n2_ohm = (0.6 - v(VREFN))/i(Vm2n2)
let rdac1p3_ohm = (v(VREFP) - 0.6)/i(Vm1p3)
let rdac1n3_ohm = (0.6 - v(VREFN))/i(Vm1n3)
let rdac2p3_ohm = (v(VREFP) - 0.6)/i(Vm2p3)
let rdac2n3_ohm = (0.6 - v(VREFN))/i(Vm2n3)
let rinp_ohm = (v(VREFP) - v(xinlegs.midp))/i(Vmgp)
let rinn_ohm = (v(xinlegs.midn) - v(VREFN))/i(Vmgn)
let r2_ohm = (v(VREFP) - 0.6)/i(Vmr2)
let rresp_ohm = 0.1/i(Vmrp)
let rresn_ohm = 0.1/i(Vmrn)
print ib2_ua vcm vcm2
print rdac1p0_ohm rdac1n0_ohm rdac2p0_ohm rdac2n0_ohm rdac1p1_ohm rdac1n1_ohm rdac2p1_ohm rdac2n1_ohm
print rdac1p2_ohm rdac1n2_ohm rdac2p2_ohm rdac2n2_ohm rdac1p3_ohm rdac1n3_ohm rdac2p3_ohm rdac2n3_ohm
print rinp_ohm rinn_ohm r2_ohm rresp_ohm rresn_ohm

* STEPS
* The step run goes first. Run after the small-signal analyses and their
* alterations, it could not leave its first time point at some mismatch samples.
save O1P O1N O2P O2N Q0 QB0 Vleg1#branch Vleg2#branch
tran 50p 33n
meas tran qhigh find v(Q0) at=3.95n
meas tran qblow find v(QB0) at=3.95n
let decided = qhigh - qblow
print decided
let vd1 = v(O1P) - v(O1N)
let vd2 = v(O2P) - v(O2N)
let ileg1 = i(Vleg1)
let ileg2 = i(Vleg2)
set wr_singlescale
set wr_vecnames
wrdata steps.txt vd1 vd2 ileg1 ileg2
save all

* OTA GAINS
* Antiphase sources at the gates, at 100 Hz where the chokes are open. The
* ratio of output to gate difference is the OTA's gain with its real load.
alter Lh1p = 1G
alter Lh1n = 1G
alter Lh2p = 1G
alter Lh2n = 1G
alter @Vin[acmag] = 0
alter @Vdp1[acmag] = 1
alter @Vdn1[acmag] = 1
ac lin 1 100 100
let gain1_db = db((v(O1P) - v(O1N))/(v(GP1) - v(GN1)))
alter @Vdp1[acmag] = 0
alter @Vdn1[acmag] = 0
alter @Vdp2[acmag] = 1
alter @Vdn2[acmag] = 1
ac lin 1 100 100
let gain2_db = db((v(O2P) - v(O2N))/(v(GP2) - v(GN2)))
alter @Vdp2[acmag] = 0
alter @Vdn2[acmag] = 0
let gain1_db = ac1.gain1_db
let gain2_db = ac2.gain2_db
print gain1_db gain2_db

* RESONATOR LAG
* Phase of one side's current near the NTF zero, from its spread capacitance.
alter @Vresh[acmag] = 1
ac lin 1 600k 600k
let rres_lag_deg = -ph(i(Vmrp))*180/pi
alter @Vresh[acmag] = 0
print rres_lag_deg

* FRONT-END NOISE
* Input-referred to INT1's output over 1 kHz to 1 MHz, flicker included. An
* estimate: ngspice has no periodic noise analysis, and the windows stand still.
* The step copies are cut first, or they would copy the replica legs' noise into
* the virtual grounds.
alter @Vin[acmag] = 1
alter @Fstep1p[gain] = 0
alter @Fstep1n[gain] = 0
alter @Fstep2p[gain] = 0
alter @Fstep2n[gain] = 0
noise v(O1P,O1N) Vin dec 20 1k 1meg
let noise_total_uv = inoise_total*1e6
print noise_total_uv
quit
.endc
.end
