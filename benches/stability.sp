* integrator loop stability
.include ../cells/fp_core.spice
.include ../cells/fp_int1.spice
.include ../cells/fp_int2.spice
.include ../cells/fp_ota.spice
.include ../cells/fp_ota1.spice

* Each loop is broken by Tian's method. A series voltage source and a shunt current
* source at the break are driven one at a time, and T = (Tv*Ti - 1)/(Tv + Ti + 2) is
* exact for any loading at the break. The differential loops break between the feedback
* network and the OTA gates (antiphase injection), the common-mode loops between the
* sense amplifier output (CMO) and the sink gates (CMI) inside the OTA.
* The integrators are built from their own network cells around fp_ota1_core and
* fp_ota_core so that the break sources can sit inside them. With every source at zero
* this is fp_int1 and fp_int2 exactly (fp_ota1 and fp_ota tie CMO to CMI). No OTA
* instance is reached from this deck, so both OTA files are included here for the cores.
* An integrator has no DC feedback of its own, so each virtual-ground pair is held
* through a 1 GH choke at VCM plus half the output difference. This closes the
* differential loop at DC only, leaves the common mode free as in the modulator, and is
* open from 100 Hz up.

* SUPPLY, CONTROLS AND REFERENCES
* VCM comes from fp_refdiv, so the common-mode loops see its 5 kOhm and 2 pF.
Vdd VDD 0 {vdd}
Ven ENS 0 {vdd}
Ren ENS EN 1k
Vrefp REFPS 0 0.9
Rrefp REFPS VREFP 10
Vrefn REFNS 0 0.3
Rrefn REFNS VREFN 10
Xdiv VDD 0 EN VREFP VREFN VCM fp_refdiv
Xbias VDD 0 EN IB1 IB2 fp_bias

* INT1 AND ITS INPUT PATH
Xin VDD 0 EN 0 VCM VCM VCM VGP1 VGN1 fp_input
Xota1 VDD 0 EN IB1 VCM GP1 GN1 OUTP1 OUTN1 CMO1 CMI1 fp_ota1_core
Xnet1 VDD 0 EN VGP1 VGN1 OUTP1 OUTN1 fp_int1_network
Eh1p H1P VCM OUTN1 OUTP1 0.5
Eh1n H1N VCM OUTP1 OUTN1 0.5
Lh1p H1P VGP1 1G
Lh1n H1N VGN1 1G
Vdp1 GP1 VGP1 dc 0 ac 0
Vdn1 VGN1 GN1 dc 0 ac 0
Idp1 0 GP1 dc 0 ac 0
Idn1 GN1 0 dc 0 ac 0
Vc1 CMI1 CMO1 dc 0 ac 0
Ic1 0 CMI1 dc 0 ac 0
CWO1P OUTP1 0 10f  ; fp_top wire estimate
CWO1N OUTN1 0 10f

* INT2
Xota2 VDD 0 EN IB2 VCM GP2 GN2 OUTP2 OUTN2 CMO2 CMI2 fp_ota_core
Xnet2 VDD 0 EN OUTP1 OUTN1 VGP2 VGN2 OUTP2 OUTN2 fp_int2_network
Eh2p H2P VCM OUTN2 OUTP2 0.5
Eh2n H2N VCM OUTP2 OUTN2 0.5
Lh2p H2P VGP2 1G
Lh2n H2N VGN2 1G
Vdp2 GP2 VGP2 dc 0 ac 0
Vdn2 VGN2 GN2 dc 0 ac 0
Idp2 0 GP2 dc 0 ac 0
Idn2 GN2 0 dc 0 ac 0
Vc2 CMI2 CMO2 dc 0 ac 0
Ic2 0 CMI2 dc 0 ac 0

* FEEDBACK PATHS
* Path 0 is steered straight and paths 1 to 3 are parked, so each virtual ground
* carries one path's legs and the off gates of all four slices.
Vwon WONS 0 {vdd}
Rwon WONS W0 50
Vwoff WOFFS 0 0
Rwoff WOFFS WOFF 50
Vbitlow BITLOW 0 0
Vbithigh BITHIGH 0 {vdd}
Xsw0 VDD 0 EN W0 BITLOW BITHIGH VCM L1P0 L1N0 L2P0 L2N0 VGP1 VGN1 VGP2 VGN2 fp_fbswitch
* inner wire estimates of the slices, by hierarchical name
XWsw0 0 Xsw0.straightn Xsw0.crossn Xsw0.parkn Xsw0.straightp Xsw0.crossp Xsw0.parkp fp_fbswitch_wires
Xdac0 0 VREFP VREFN L1P0 L1N0 L2P0 L2N0 fp_dacres
Xsw1 VDD 0 EN WOFF BITLOW BITHIGH VCM L1P1 L1N1 L2P1 L2N1 VGP1 VGN1 VGP2 VGN2 fp_fbswitch
XWsw1 0 Xsw1.straightn Xsw1.crossn Xsw1.parkn Xsw1.straightp Xsw1.crossp Xsw1.parkp fp_fbswitch_wires
Xdac1 0 VREFP VREFN L1P1 L1N1 L2P1 L2N1 fp_dacres
Xsw2 VDD 0 EN WOFF BITLOW BITHIGH VCM L1P2 L1N2 L2P2 L2N2 VGP1 VGN1 VGP2 VGN2 fp_fbswitch
XWsw2 0 Xsw2.straightn Xsw2.crossn Xsw2.parkn Xsw2.straightp Xsw2.crossp Xsw2.parkp fp_fbswitch_wires
Xdac2 0 VREFP VREFN L1P2 L1N2 L2P2 L2N2 fp_dacres
Xsw3 VDD 0 EN WOFF BITLOW BITHIGH VCM L1P3 L1N3 L2P3 L2N3 VGP1 VGN1 VGP2 VGN2 fp_fbswitch
XWsw3 0 Xsw3.straightn Xsw3.crossn Xsw3.parkn Xsw3.straightp Xsw3.crossp Xsw3.parkp fp_fbswitch_wires
Xdac3 0 VREFP VREFN L1P3 L1N3 L2P3 L2N3 fp_dacres
CWW0 W0 0 15f  ; fp_top wire estimate
CWWOFF WOFF 0 45f

* COMPARATOR INPUTS
* One comparator is held in evaluation and three in reset, as in the modulator where at
* most one clock of the four is high at a time. Each Q and QB carries about 20 fF.
Vckh CKH 0 {vdd}
Vckl CKL 0 0
Rck0 CKH CK0 50
Rck1 CKL CK1 50
Xcmp0 VDD 0 EN CK0 OUTP2 OUTN2 Q0 QB0 fp_comparator
XWcmp0 0 Xcmp0.reset Xcmp0.tail Xcmp0.xp Xcmp0.xn Xcmp0.outp Xcmp0.outn fp_comparator_wires
Xcmp1 VDD 0 EN CK1 OUTP2 OUTN2 Q1 QB1 fp_comparator
XWcmp1 0 Xcmp1.reset Xcmp1.tail Xcmp1.xp Xcmp1.xn Xcmp1.outp Xcmp1.outn fp_comparator_wires
Xcmp2 VDD 0 EN CK1 OUTP2 OUTN2 Q2 QB2 fp_comparator
XWcmp2 0 Xcmp2.reset Xcmp2.tail Xcmp2.xp Xcmp2.xn Xcmp2.outp Xcmp2.outn fp_comparator_wires
Xcmp3 VDD 0 EN CK1 OUTP2 OUTN2 Q3 QB3 fp_comparator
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
CWG1P VGP1 0 20f
CWG1N VGN1 0 20f
CWG2P VGP2 0 20f
CWG2N VGN2 0 20f
CWINP OUTP2 0 12f
CWINN OUTN2 0 12f

.control
set num_threads=1
op
let vcm1 = v(OUTP1)/2 + v(OUTN1)/2
let vcm2 = v(OUTP2)/2 + v(OUTN2)/2
let vos1 = v(OUTP1) - v(OUTN1)
let vos2 = v(OUTP2) - v(OUTN2)
let vcm = v(VCM)
print vcm vcm1 vcm2 vos1 vos2

* DIFFERENTIAL LOOP OF INT1
alter @Vdp1[acmag] = 1
alter @Vdn1[acmag] = 1
ac dec 20 100 10G
alter @Vdp1[acmag] = 0
alter @Vdn1[acmag] = 0
alter @Idp1[acmag] = 1
alter @Idn1[acmag] = 1
ac dec 20 100 10G
alter @Idp1[acmag] = 0
alter @Idn1[acmag] = 0
let tv = -(ac1.v(VGP1) - ac1.v(VGN1))/(ac1.v(GP1) - ac1.v(GN1))
let iy = ac2.i(Vdp1) + ac2.i(Vdn1)
let ti = iy/(2 - iy)
let t = (tv*ti - 1)/(tv + ti + 2)
let ph = 180/pi*cph(t)
meas ac ugf1 when vm(t)=1 fall=last
meas ac ph1 find ph at=ugf1
let pm1_deg = 180 + ph1
if pm1_deg gt 180
  let pm1_deg = pm1_deg - 360
end
let ugf1_mhz = ugf1/1e6
print pm1_deg ugf1_mhz

* DIFFERENTIAL LOOP OF INT2
alter @Vdp2[acmag] = 1
alter @Vdn2[acmag] = 1
ac dec 20 100 10G
alter @Vdp2[acmag] = 0
alter @Vdn2[acmag] = 0
alter @Idp2[acmag] = 1
alter @Idn2[acmag] = 1
ac dec 20 100 10G
alter @Idp2[acmag] = 0
alter @Idn2[acmag] = 0
let tv = -(ac3.v(VGP2) - ac3.v(VGN2))/(ac3.v(GP2) - ac3.v(GN2))
let iy = ac4.i(Vdp2) + ac4.i(Vdn2)
let ti = iy/(2 - iy)
let t = (tv*ti - 1)/(tv + ti + 2)
let ph = 180/pi*cph(t)
meas ac ugf2 when vm(t)=1 fall=last
meas ac ph2 find ph at=ugf2
let pm2_deg = 180 + ph2
if pm2_deg gt 180
  let pm2_deg = pm2_deg - 360
end
let ugf2_mhz = ugf2/1e6
let a = (ac3.v(OUTP2) - ac3.v(OUTN2))/(ac3.v(GP2) - ac3.v(GN2))
let adb = db(a)
meas ac gain_db find adb at=100
print pm2_deg ugf2_mhz gain_db

* COMMON-MODE LOOP OF INT1
alter @Vc1[acmag] = 1
ac dec 20 100 10G
alter @Vc1[acmag] = 0
alter @Ic1[acmag] = 1
ac dec 20 100 10G
alter @Ic1[acmag] = 0
let tv = -ac5.v(CMO1)/ac5.v(CMI1)
let iy = ac6.i(Vc1)
let ti = iy/(1 - iy)
let t = (tv*ti - 1)/(tv + ti + 2)
let ph = 180/pi*cph(t)
meas ac cugf1 when vm(t)=1 fall=last
meas ac cph1 find ph at=cugf1
let cm_pm1_deg = 180 + cph1
if cm_pm1_deg gt 180
  let cm_pm1_deg = cm_pm1_deg - 360
end
let cm_ugf1_mhz = cugf1/1e6
print cm_pm1_deg cm_ugf1_mhz

* COMMON-MODE LOOP OF INT2
alter @Vc2[acmag] = 1
ac dec 20 100 10G
alter @Vc2[acmag] = 0
alter @Ic2[acmag] = 1
ac dec 20 100 10G
alter @Ic2[acmag] = 0
let tv = -ac7.v(CMO2)/ac7.v(CMI2)
let iy = ac8.i(Vc2)
let ti = iy/(1 - iy)
let t = (tv*ti - 1)/(tv + ti + 2)
let ph = 180/pi*cph(t)
meas ac cugf2 when vm(t)=1 fall=last
meas ac cph2 find ph at=cugf2
let cm_pm2_deg = 180 + cph2
if cm_pm2_deg gt 180
  let cm_pm2_deg = cm_pm2_deg - 360
end
let cm_ugf2_mhz = cugf2/1e6
print cm_pm2_deg cm_ugf2_mhz
.endc
.end
