Distortion sources of the loop: the OTAs against output level, Rin and the legs, INT1 on window edges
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

* INPUT
* VIN is the differential level, split about 0.6 V and driven through 50 Ohm.
Vin VIN 0 0
Vicm ICM 0 0.6
Binp INPS 0 V = V(ICM) + 0.5*V(VIN)
Binn INNS 0 V = V(ICM) - 0.5*V(VIN)
Rsrcp INPS INPM 50
Rsrcn INNS INNM 50
Vmp INPM INP 0
Vmn INNM INN 0
Xin VDD 0 EN 0 VCM INP INN G1P G1N fp_input

* INTEGRATORS
Xint1 VDD 0 EN IB1 VCM G1P G1N O1P O1N fp_int1
CWO1P O1P 0 10f  ; fp_top wire estimate
CWO1N O1N 0 10f
Xint2 VDD 0 EN IB2 VCM O1P O1N G2P G2N O2P O2N fp_int2

* DC HOLD
* As in the stability bench, a 1 H choke from VCM plus half the output difference
* closes each integrator at DC only. D1 and D2 set the differential output level, and
* GCM moves both virtual grounds together for the leg sweep. The chokes are open for
* the transients, so the pre-currents below stand in at the operating point for the
* average of the bit pattern. Each drops to zero within 100 ps of the start.
Vd1 D1 0 0
Vd2 D2 0 0
Vgcm GCM 0 0
Eh1p H1PA VCM O1N O1P 0.5
Eh1n H1NA VCM O1P O1N 0.5
Eg1p H1PB H1PA GCM 0 1
Eg1n H1NB H1NA GCM 0 1
Ed1p H1P H1PB D1 0 0.5
Ed1n H1N H1NB D1 0 -0.5
Lh1p H1P G1P 1
Lh1n H1N G1N 1
Eh2p H2PA VCM O2N O2P 0.5
Eh2n H2NA VCM O2P O2N 0.5
Eg2p H2PB H2PA GCM 0 1
Eg2n H2NB H2NA GCM 0 1
Ed2p H2P H2PB D2 0 0.5
Ed2n H2N H2NB D2 0 -0.5
Lh2p H2P G2P 1
Lh2n H2N G2N 1
Ipre1p 0 G1P pulse(0 0 0 100p 100p 1 2)
Ipre1n 0 G1N pulse(0 0 0 100p 100p 1 2)
Ipre2p 0 G2P pulse(0 0 0 100p 100p 1 2)
Ipre2n 0 G2N pulse(0 0 0 100p 100p 1 2)

* WINDOWS AND BITS
* Each window is open for its master period less a 250 ps gap, half at each end, and each path's bit
* changes half a period before its window opens, as the comparator's latch would.
* The control section sets the patterns. Path 0's legs pass through meters.
Vw0 w0src 0 pulse(0 {vdd} 125p 100p 100p 7.3625n 31.25n)
Vw1 w1src 0 pulse(0 {vdd} 7.9375n 100p 100p 7.3625n 31.25n)
Vw2 w2src 0 pulse(0 {vdd} 15.75n 100p 100p 7.3625n 31.25n)
Vw3 w3src 0 pulse(0 {vdd} 23.5625n 100p 100p 7.3625n 31.25n)
Rw0 w0src W0 50
Rw1 w1src W1 50
Rw2 w2src W2 50
Rw3 w3src W3 50
Vq0 q0src 0 pulse(0 0 0 100p 100p 1 2)
Vq1 q1src 0 pulse(0 0 0 100p 100p 1 2)
Vq2 q2src 0 pulse(0 0 0 100p 100p 1 2)
Vq3 q3src 0 pulse(0 0 0 100p 100p 1 2)
Vqb0 qb0src 0 pulse({vdd} {vdd} 0 100p 100p 1 2)
Vqb1 qb1src 0 pulse({vdd} {vdd} 0 100p 100p 1 2)
Vqb2 qb2src 0 pulse({vdd} {vdd} 0 100p 100p 1 2)
Vqb3 qb3src 0 pulse({vdd} {vdd} 0 100p 100p 1 2)
Rq0 q0src Q0 50
Rq1 q1src Q1 50
Rq2 q2src Q2 50
Rq3 q3src Q3 50
Rqb0 qb0src QB0 50
Rqb1 qb1src QB1 50
Rqb2 qb2src QB2 50
Rqb3 qb3src QB3 50
CQ0 Q0 0 20f
CQB0 QB0 0 20f
CQ1 Q1 0 20f
CQB1 QB1 0 20f
CQ2 Q2 0 20f
CQB2 QB2 0 20f
CQ3 Q3 0 20f
CQB3 QB3 0 20f

* FEEDBACK PATHS
Xsw0 VDD 0 EN W0 Q0 QB0 VCM L1P0M L1N0M L2P0M L2N0M G1P G1N G2P G2N fp_fbswitch
XWsw0 0 Xsw0.straightn Xsw0.crossn Xsw0.parkn Xsw0.straightp Xsw0.crossp Xsw0.parkp fp_fbswitch_wires
Xdac0 0 VREFP VREFN L1P0 L1N0 L2P0 L2N0 fp_dacres
Vl1p L1P0 L1P0M 0
Vl1n L1N0 L1N0M 0
Vl2p L2P0 L2P0M 0
Vl2n L2N0 L2N0M 0
Xsw1 VDD 0 EN W1 Q1 QB1 VCM L1P1 L1N1 L2P1 L2N1 G1P G1N G2P G2N fp_fbswitch
XWsw1 0 Xsw1.straightn Xsw1.crossn Xsw1.parkn Xsw1.straightp Xsw1.crossp Xsw1.parkp fp_fbswitch_wires
Xdac1 0 VREFP VREFN L1P1 L1N1 L2P1 L2N1 fp_dacres
Xsw2 VDD 0 EN W2 Q2 QB2 VCM L1P2 L1N2 L2P2 L2N2 G1P G1N G2P G2N fp_fbswitch
XWsw2 0 Xsw2.straightn Xsw2.crossn Xsw2.parkn Xsw2.straightp Xsw2.crossp Xsw2.parkp fp_fbswitch_wires
Xdac2 0 VREFP VREFN L1P2 L1N2 L2P2 L2N2 fp_dacres
Xsw3 VDD 0 EN W3 Q3 QB3 VCM L1P3 L1N3 L2P3 L2N3 G1P G1N G2P G2N fp_fbswitch
XWsw3 0 Xsw3.straightn Xsw3.crossn Xsw3.parkn Xsw3.straightp Xsw3.crossp Xsw3.parkp fp_fbswitch_wires
Xdac3 0 VREFP VREFN L1P3 L1N3 L2P3 L2N3 fp_dacres
CWW0 W0 0 15f  ; fp_top wire estimates
CWW1 W1 0 15f
CWW2 W2 0 15f
CWW3 W3 0 15f

* COMPARATORS
* INT2's load, all four in reset. A comparator held in evaluation with nearly
* equal inputs has a metastable operating point, which stalls every sweep.
Vckl cklsrc 0 0
Rckl cklsrc CKL 50
Xcmp0 VDD 0 EN CKL O2P O2N C0 CB0 fp_comparator
XWcmp0 0 Xcmp0.reset Xcmp0.tail Xcmp0.xp Xcmp0.xn Xcmp0.outp Xcmp0.outn fp_comparator_wires
Xcmp1 VDD 0 EN CKL O2P O2N C1 CB1 fp_comparator
XWcmp1 0 Xcmp1.reset Xcmp1.tail Xcmp1.xp Xcmp1.xn Xcmp1.outp Xcmp1.outn fp_comparator_wires
Xcmp2 VDD 0 EN CKL O2P O2N C2 CB2 fp_comparator
XWcmp2 0 Xcmp2.reset Xcmp2.tail Xcmp2.xp Xcmp2.xn Xcmp2.outp Xcmp2.outn fp_comparator_wires
Xcmp3 VDD 0 EN CKL O2P O2N C3 CB3 fp_comparator
XWcmp3 0 Xcmp3.reset Xcmp3.tail Xcmp3.xp Xcmp3.xn Xcmp3.outp Xcmp3.outn fp_comparator_wires
CC0 C0 0 20f
CCB0 CB0 0 20f
CC1 C1 0 20f
CCB1 CB1 0 20f
CC2 C2 0 20f
CCB2 CB2 0 20f
CC3 C3 0 20f
CCB3 CB3 0 20f

* FP_CORE WIRE ESTIMATES
CWG1P G1P 0 20f
CWG1N G1N 0 20f
CWG2P G2P 0 20f
CWG2N G2N 0 20f
CWINP O2P 0 12f
CWINN O2N 0 12f

* REPLICA OF C1
* Same size as XC1P of fp_int1, which must be followed here.
Vc1 C1A 0 dc 0 ac 1
Xc1 C1A C1B sky130_fd_pr__cap_mim_m3_1 w=30.16 l=30.16
Vc1m C1B 0 0

.control
set num_threads=1

* OPERATING POINT
op
let vcm1 = v(O1P)/2 + v(O1N)/2
let vcm2 = v(O2P)/2 + v(O2N)/2
let supply = v(VDD)
set supply = "$&supply"
print vcm1 vcm2
ac lin 1 10meg 10meg
let c1_pf = imag(i(Vc1m))/(2*pi*10e6)*1e12
set c1 = "$&c1_pf"
print c1_pf

* OTAS AGAINST OUTPUT LEVEL
* D sets the differential output level and the virtual-ground difference is the
* error the OTA leaves there, with R2, the legs and the comparators as loads.
dc Vd1 -0.6 0.6 0.15
let vout = v(O1P) - v(O1N)
let verr = v(G1P) - v(G1N)
wrdata ota1.txt vout verr
dc Vd2 -0.9 0.9 0.225
let vout = v(O2P) - v(O2N)
let verr = v(G2P) - v(G2N)
wrdata ota2.txt vout verr

* RIN WITH ITS GATES
* Rin's current is the chokes' at DC, since the legs are parked. The pin current also
* holds what the test gates pass from the pins to VCM.
dc Vin -0.6 0.6 0.2
let vres = v(INP) - v(G1P) - v(INN) + v(G1N)
let ires = i(Lh1n) - i(Lh1p)
let ipin = i(Vmp) - i(Vmn)
wrdata rin.txt vres ires ipin

* LEGS OF PATH 0 WITH THEIR GATES
* Window 0 is held open, straight and then crossed, while both virtual grounds move together.
alter @Vw0[pulse] = [ $supply $supply 0 100p 100p 1 2 ]
dc Vgcm -0.05 0.05 0.05
let vg = v(G1P)/2 + v(G1N)/2
let i1p = i(Vl1p)
let i1n = i(Vl1n)
let i2p = i(Vl2p)
let i2n = i(Vl2n)
wrdata legs.txt vg i1p i1n i2p i2n
op
let ileg1_ua = (i(Vl1p) - i(Vl1n))/2*1e6
let ileg2_ua = (i(Vl2p) - i(Vl2n))/2*1e6
set ileg1 = "$&ileg1_ua"
set ileg2 = "$&ileg2_ua"
alter @Vq0[pulse] = [ $supply $supply 0 100p 100p 1 2 ]
alter @Vqb0[pulse] = [ 0 0 0 100p 100p 1 2 ]
op
let ileg1_crossed_ua = (i(Vl1p) - i(Vl1n))/2*1e6
let ileg2_crossed_ua = (i(Vl2p) - i(Vl2n))/2*1e6
let ileg1_ua = $ileg1
let ileg2_ua = $ileg2
print ileg1_ua ileg1_crossed_ua ileg2_ua ileg2_crossed_ua
alter @Vw0[pulse] = [ 0 $supply 0.125n 100p 100p 7.3625n 31.25n ]

* WINDOW EDGES AGAINST INPUT LEVEL
* Level x = k/4 runs a pattern of eight windows, 4 + k of them crossed and spread
* as a first-order modulator would spread them. Each level is run with both signs, so
* that the odd part is free of the bench's own offsets. D1 puts INT1's mean
* where the loop puts it (R2/Rdac2 of 0.6x) and D1 and D2 start each ripple so that it
* is centred there, and Ipre2 also carries the R2 current that the ripple's offset
* adds. Two windows settle and the next eight are measured.
* err1 is INT1's virtual-ground error referred to the input (1 + Rin/Rdac1 while a
* leg is on) and err2 INT2's referred to INT1's output (1 + R2/Rdac2 while a leg is on).
* The loop's own vectors are kept in the const plot, which every analysis can read.
destroy all
setplot const
let period = 7.8125e-9
let gap = 250e-12
let conduct = period - gap
let vdd = $supply
let cap1 = $c1*1e-12
let cap2 = cap1*0.556/1.933
let leg1 = $ileg1*1e-6
let leg2 = $ileg2*1e-6
let bits = vector(8)
let span = 8*period
let ratio2 = 32.7/76.5
foreach k -3 -2 -1 1 2 3
  setplot const
  let x = $k/4
  let crossed = 4 + $k
  let acc = 0
  let n = 0
  while n lt 8
    let acc = acc + crossed
    if acc ge 8
      let acc = acc - 8
      let bits[n] = 1
    else
      let bits[n] = 0
    end
    let n = n + 1
  end
  let pre1 = (8 - 2*crossed)/8*leg1*conduct/period
  let pre1n = -pre1
  let pre2 = (8 - 2*crossed)/8*leg2*conduct/period
  let pre2n = -pre2
  alter @Ipre1p[pulse] = [ $&pre1 0 0 100p 100p 1 2 ]
  alter @Ipre1n[pulse] = [ $&pre1n 0 0 100p 100p 1 2 ]
  alter @Ipre2p[pulse] = [ $&pre2 0 0 100p 100p 1 2 ]
  alter @Ipre2n[pulse] = [ $&pre2n 0 0 100p 100p 1 2 ]
  let sum1 = 0
  let mid1 = 0
  let sum2 = 0
  let mid2 = 0
  let n = 0
  while n lt 8
    let step1 = 2*(leg1*(x + 1 - 2*bits[n])*conduct + leg1*x*gap)/cap1
    let step2 = 2*(leg2*(1 - 2*bits[n]) - pre2*period/conduct)*conduct/cap2
    let mid1 = mid1 + sum1 + step1/2
    let mid2 = mid2 + sum2 + step2/2
    let sum1 = sum1 + step1
    let sum2 = sum2 + step2
    let n = n + 1
  end
  let vin = 0.6*x
  let d1 = ratio2*0.6*x - mid1/8
  let d2 = -mid2/8
  let pre2 = pre2 + mid1/8/(2*0.3/leg1*32.7/20)
  let pre2n = -pre2
  alter @Ipre2p[pulse] = [ $&pre2 0 0 100p 100p 1 2 ]
  alter @Ipre2n[pulse] = [ $&pre2n 0 0 100p 100p 1 2 ]
  alter Vin dc = $&vin
  alter Vd1 dc = $&d1
  alter Vd2 dc = $&d2
  let p = 0
  while p lt 4
    let first = bits[p]*vdd
    let second = bits[p + 4]*vdd
    let firstb = vdd - first
    let secondb = vdd - second
    let delay = (p + 3.5)*period
    let width = 4*period - 100e-12
    if p eq 0
      alter @Vq0[pulse] = [ $&first $&second $&delay 100p 100p $&width $&span ]
      alter @Vqb0[pulse] = [ $&firstb $&secondb $&delay 100p 100p $&width $&span ]
    end
    if p eq 1
      alter @Vq1[pulse] = [ $&first $&second $&delay 100p 100p $&width $&span ]
      alter @Vqb1[pulse] = [ $&firstb $&secondb $&delay 100p 100p $&width $&span ]
    end
    if p eq 2
      alter @Vq2[pulse] = [ $&first $&second $&delay 100p 100p $&width $&span ]
      alter @Vqb2[pulse] = [ $&firstb $&secondb $&delay 100p 100p $&width $&span ]
    end
    if p eq 3
      alter @Vq3[pulse] = [ $&first $&second $&delay 100p 100p $&width $&span ]
      alter @Vqb3[pulse] = [ $&firstb $&secondb $&delay 100p 100p $&width $&span ]
    end
    let p = p + 1
  end
  save O1P O1N O2P O2N G1P G1N G2P G2N W0 W1 W2 W3
  tran 50p 78.2n 0 200p
  let on = (v(W0) + v(W1) + v(W2) + v(W3))/vdd
  let vg1 = v(G1P) - v(G1N)
  let vg2 = v(G2P) - v(G2N)
  let v1 = v(O1P) - v(O1N)
  let v2 = v(O2P) - v(O2N)
  let err1 = vg1*(1 + on)
  let err2 = vg2*(1 + ratio2*on)
  meas tran e1 avg err1 from=15.625n to=78.125n
  meas tran e2 avg err2 from=15.625n to=78.125n
  meas tran g1max max vg1 from=15.625n to=78.125n
  meas tran g1min min vg1 from=15.625n to=78.125n
  meas tran g2max max vg2 from=15.625n to=78.125n
  meas tran g2min min vg2 from=15.625n to=78.125n
  meas tran v1max max v1 from=15.625n to=78.125n
  meas tran v1min min v1 from=15.625n to=78.125n
  meas tran v2max max v2 from=15.625n to=78.125n
  meas tran v2min min v2 from=15.625n to=78.125n
  meas tran v1early find v1 at=15.625n
  meas tran v1late find v1 at=78.125n
  meas tran v2early find v2 at=15.625n
  meas tran v2late find v2 at=78.125n
  let level_x = x
  let err1_mv = e1*1e3
  let err2_mv = e2*1e3
  let vg1_max_mv = g1max*1e3
  let vg1_min_mv = g1min*1e3
  let vg2_max_mv = g2max*1e3
  let vg2_min_mv = g2min*1e3
  let v1_max = v1max
  let v1_min = v1min
  let v2_max = v2max
  let v2_min = v2min
  let v1_drift_mv_us = (v1late - v1early)/62.5e-9*1e-3
  let v2_drift_mv_us = (v2late - v2early)/62.5e-9*1e-3
  print level_x err1_mv err2_mv vg1_max_mv vg1_min_mv vg2_max_mv vg2_min_mv
  print v1_max v1_min v2_max v2_min v1_drift_mv_us v2_drift_mv_us
  destroy all
end
.endc
.end
