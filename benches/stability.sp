* integrator loop stability
.include ../cells/fp_resonator.spice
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
* fp_resonator closes a loop through both integrators, so its in-band zero notches
* INT1's loop gain near 800 kHz. The phase turns by half a turn within a few points
* there, and cph can end a whole turn off at the crossover, so every margin is
* brought into -180 to 180 degrees.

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

* DRAWN CORE, LEGS AND RESONATOR
* Wired as in fp_top: the extracted core on both virtual-ground pairs and on INT2's
* outputs, the four sets of legs, and fp_resonator from INT2's outputs to INT1's
* opposite virtual grounds. Every comparator clock is low, as between two
* decisions, window 0 is open and the other three are parked.
Xres 0 VGP1 VGN1 OUTP2 OUTN2 fp_resonator
Xdac0 0 VREFP VREFN L1P0 L1N0 L2P0 L2N0 fp_dacres
Xdac1 0 VREFP VREFN L1P1 L1N1 L2P1 L2N1 fp_dacres
Xdac2 0 VREFP VREFN L1P2 L1N2 L2P2 L2N2 fp_dacres
Xdac3 0 VREFP VREFN L1P3 L1N3 L2P3 L2N3 fp_dacres
Xcore VDD 0 EN VCM OUTP2 OUTN2 VGP1 VGN1 VGP2 VGN2 CK0 CK1 CK2 CK3 W0 W1 W2 W3 D0 D1 D2 D3
+ L1P0 L1N0 L2P0 L2N0 L1P1 L1N1 L2P1 L2N1 L1P2 L1N2 L2P2 L2N2 L1P3 L1N3 L2P3 L2N3 fp_core

Vwon WONS 0 {vdd}
Rwon WONS W0 50
Vlow LOWS 0 0
Rw1 LOWS W1 50
Rw2 LOWS W2 50
Rw3 LOWS W3 50
Rck0 LOWS CK0 50
Rck1 LOWS CK1 50
Rck2 LOWS CK2 50
Rck3 LOWS CK3 50

* Each SR latch holds Q low, so path 0 is steered straight. The names are those of
* the extracted core.
.nodeset v(xcore.xcmp0_held)=0 v(xcore.xcmp0_held_b)={vdd}
.nodeset v(xcore.xcmp1_held)=0 v(xcore.xcmp1_held_b)={vdd}
.nodeset v(xcore.xcmp2_held)=0 v(xcore.xcmp2_held_b)={vdd}
.nodeset v(xcore.xcmp3_held)=0 v(xcore.xcmp3_held_b)={vdd}

* LOADS
* fp_top wire estimates and the output pins
CWW0 W0 0 15f
CWW1 W1 0 15f
CWW2 W2 0 15f
CWW3 W3 0 15f
CWK0 CK0 0 15f
CWK1 CK1 0 15f
CWK2 CK2 0 15f
CWK3 CK3 0 15f
CD0 D0 0 20f
CD1 D1 0 20f
CD2 D2 0 20f
CD3 D3 0 20f

.control
set num_threads=1

* OPERATING POINT
* Dynamic gmin stepping keeps the latch nodesets for its first step only. Its default
* first step of 1 mS on every node flattens the latches to their metastable point,
* which leaves path 0's gates half on, and whether a smaller first step keeps them
* decided changes from corner to corner. The first steps below are tried in turn until
* every Q is low and every QB high. Each ac analysis solves the operating point again
* with the last of them.
set decided = 0
foreach factor 1000 3000 500 300 2000 5000 100
  if $decided eq 0
    option gminfactor=$factor
    op
    set decided = 1
    foreach k 0 1 2 3
      if v(D$k) gt v(VDD)/10 or v(xcore.qb$k) lt 0.9*v(VDD)
        set decided = 0
      end
    end
  end
end
if $decided eq 0
  echo "error: a comparator latch is undecided at every operating point tried"
  quit 1
end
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
set vdrive = $curplot
alter @Vdp1[acmag] = 0
alter @Vdn1[acmag] = 0
alter @Idp1[acmag] = 1
alter @Idn1[acmag] = 1
ac dec 20 100 10G
set idrive = $curplot
alter @Idp1[acmag] = 0
alter @Idn1[acmag] = 0
let tv = -({$vdrive}.v(VGP1) - {$vdrive}.v(VGN1))/({$vdrive}.v(GP1) - {$vdrive}.v(GN1))
let iy = {$idrive}.i(Vdp1) + {$idrive}.i(Vdn1)
let ti = iy/(2 - iy)
let t = (tv*ti - 1)/(tv + ti + 2)
let ph = 180/pi*cph(t)
meas ac ugf1 when vm(t)=1 fall=last
meas ac ph1 find ph at=ugf1
let pm1_deg = 180 + ph1
while pm1_deg gt 180
  let pm1_deg = pm1_deg - 360
end
while pm1_deg le -180
  let pm1_deg = pm1_deg + 360
end
let ugf1_mhz = ugf1/1e6
print pm1_deg ugf1_mhz

* DIFFERENTIAL LOOP OF INT2
alter @Vdp2[acmag] = 1
alter @Vdn2[acmag] = 1
ac dec 20 100 10G
set vdrive = $curplot
alter @Vdp2[acmag] = 0
alter @Vdn2[acmag] = 0
alter @Idp2[acmag] = 1
alter @Idn2[acmag] = 1
ac dec 20 100 10G
set idrive = $curplot
alter @Idp2[acmag] = 0
alter @Idn2[acmag] = 0
let tv = -({$vdrive}.v(VGP2) - {$vdrive}.v(VGN2))/({$vdrive}.v(GP2) - {$vdrive}.v(GN2))
let iy = {$idrive}.i(Vdp2) + {$idrive}.i(Vdn2)
let ti = iy/(2 - iy)
let t = (tv*ti - 1)/(tv + ti + 2)
let ph = 180/pi*cph(t)
meas ac ugf2 when vm(t)=1 fall=last
meas ac ph2 find ph at=ugf2
let pm2_deg = 180 + ph2
while pm2_deg gt 180
  let pm2_deg = pm2_deg - 360
end
while pm2_deg le -180
  let pm2_deg = pm2_deg + 360
end
let ugf2_mhz = ugf2/1e6
let a = ({$vdrive}.v(OUTP2) - {$vdrive}.v(OUTN2))/({$vdrive}.v(GP2) - {$vdrive}.v(GN2))
let adb = db(a)
meas ac gain_db find adb at=100
print pm2_deg ugf2_mhz gain_db

* COMMON-MODE LOOP OF INT1
alter @Vc1[acmag] = 1
ac dec 20 100 10G
set vdrive = $curplot
alter @Vc1[acmag] = 0
alter @Ic1[acmag] = 1
ac dec 20 100 10G
set idrive = $curplot
alter @Ic1[acmag] = 0
let tv = -{$vdrive}.v(CMO1)/{$vdrive}.v(CMI1)
let iy = {$idrive}.i(Vc1)
let ti = iy/(1 - iy)
let t = (tv*ti - 1)/(tv + ti + 2)
let ph = 180/pi*cph(t)
meas ac cugf1 when vm(t)=1 fall=last
meas ac cph1 find ph at=cugf1
let cm_pm1_deg = 180 + cph1
while cm_pm1_deg gt 180
  let cm_pm1_deg = cm_pm1_deg - 360
end
while cm_pm1_deg le -180
  let cm_pm1_deg = cm_pm1_deg + 360
end
let cm_ugf1_mhz = cugf1/1e6
print cm_pm1_deg cm_ugf1_mhz

* COMMON-MODE LOOP OF INT2
alter @Vc2[acmag] = 1
ac dec 20 100 10G
set vdrive = $curplot
alter @Vc2[acmag] = 0
alter @Ic2[acmag] = 1
ac dec 20 100 10G
set idrive = $curplot
alter @Ic2[acmag] = 0
let tv = -{$vdrive}.v(CMO2)/{$vdrive}.v(CMI2)
let iy = {$idrive}.i(Vc2)
let ti = iy/(1 - iy)
let t = (tv*ti - 1)/(tv + ti + 2)
let ph = 180/pi*cph(t)
meas ac cugf2 when vm(t)=1 fall=last
meas ac cph2 find ph at=cugf2
let cm_pm2_deg = 180 + cph2
while cm_pm2_deg gt 180
  let cm_pm2_deg = cm_pm2_deg - 360
end
while cm_pm2_deg le -180
  let cm_pm2_deg = cm_pm2_deg + 360
end
let cm_ugf2_mhz = cugf2/1e6
print cm_pm2_deg cm_ugf2_mhz
.endc
.end
