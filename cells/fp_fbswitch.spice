* GATES
* Logic devices are L = 0.25 um to keep leakage small in power-down.
.subckt fp_fbswitch_inv a y vdd vss wn=0.5 wp=1
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.25 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends fp_fbswitch_inv

.subckt fp_fbswitch_nand3 a b c y vdd vss wn=2 wp=1.5
Xna y a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.25 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.25 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.25 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends fp_fbswitch_nand3

* Park gate. Only the window's pull-up lies on the window path, so it alone is
* wide. The two steering-off inputs meet in two crossed branches, so the
* straight and crossed PMOS lines carry the same load.
.subckt fp_fbswitch_park winb en straightoff crossoff parkb vdd vss wn=4 wb=2 wpw=16 wp=1
Xnw parkb winb mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.25 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xns1 mid1 straightoff mida vss sky130_fd_pr__nfet_01v8 w={wb} l=0.25 ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
Xnc1 mida crossoff mid2 vss sky130_fd_pr__nfet_01v8 w={wb} l=0.25 ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
Xnc2 mid1 crossoff midb vss sky130_fd_pr__nfet_01v8 w={wb} l=0.25 ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
Xns2 midb straightoff mid2 vss sky130_fd_pr__nfet_01v8 w={wb} l=0.25 ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
Xne mid2 en vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.25 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xpw parkb winb vdd vdd sky130_fd_pr__pfet_01v8 w={wpw} l=0.25 ad={0.29*wpw} as={0.29*wpw} pd={2*(wpw+0.29)} ps={2*(wpw+0.29)}
Xps parkb straightoff vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpc parkb crossoff vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpe parkb en vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends fp_fbswitch_park

* Steering and parking transmission gate, passing about 0.6 V. The input
* path's always-on dummy gates copy these two devices exactly.
* NMOS nfet_01v8_lvt W=10 L=0.15 gives about 180 Ohm at ss_cold, small
* against the 20 kOhm Rdac1 leg.
* PMOS pfet_01v8 W=2 L=0.15 is nearly off at 0.6 V and helps only at ff, so
* it is kept small to spare the gate drivers.
.subckt fp_fbswitch_tgate a b on onb vdd vss
Xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xp a onb b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends fp_fbswitch_tgate

.subckt fp_fbswitch VDD VSS EN WIN Q QB VCM L1P L1N L2P L2N G1P G1N G2P G2N

* LOCAL LOGIC
Xwinb WIN winb VDD VSS fp_fbswitch_inv wn=8 wp=16
Xwind winb wind VDD VSS fp_fbswitch_inv wn=8 wp=16

* Steering waits for the park PMOS to be off (parkp high), and parking waits for
* both steering PMOS to be off (straightp and crossp high). Each PMOS line is the
* last of its pair to switch, so neither side can turn on before the other has
* wholly turned off. Steering takes the window through two inverters so that a
* path closes about as late as the interlock lets the next one open, which keeps
* the gap short.
Xstr wind QB parkp straightb VDD VSS fp_fbswitch_nand3 wn=24 wp=16
Xcrs wind Q parkp crossb VDD VSS fp_fbswitch_nand3 wn=24 wp=16
Xpark winb EN straightp crossp parkb VDD VSS fp_fbswitch_park

* GATE DRIVERS
* Each driver carries four transmission-gate halves, about 60 fF.
Xstrn straightb straightn VDD VSS fp_fbswitch_inv wn=12 wp=24
Xcrsn crossb crossn VDD VSS fp_fbswitch_inv wn=12 wp=24
Xprkn parkb parkn VDD VSS fp_fbswitch_inv wn=12 wp=24
Xstrp straightn straightp VDD VSS fp_fbswitch_inv wn=12 wp=24
Xcrsp crossn crossp VDD VSS fp_fbswitch_inv wn=12 wp=24
Xprkp parkn parkp VDD VSS fp_fbswitch_inv wn=12 wp=24

* STRAIGHT
Xs1p L1P G1P straightn straightp VDD VSS fp_fbswitch_tgate
Xs1n L1N G1N straightn straightp VDD VSS fp_fbswitch_tgate
Xs2p L2P G2P straightn straightp VDD VSS fp_fbswitch_tgate
Xs2n L2N G2N straightn straightp VDD VSS fp_fbswitch_tgate

* CROSSED
Xc1p L1P G1N crossn crossp VDD VSS fp_fbswitch_tgate
Xc1n L1N G1P crossn crossp VDD VSS fp_fbswitch_tgate
Xc2p L2P G2N crossn crossp VDD VSS fp_fbswitch_tgate
Xc2n L2N G2P crossn crossp VDD VSS fp_fbswitch_tgate

* PARK
Xp1p L1P VCM parkn parkp VDD VSS fp_fbswitch_tgate
Xp1n L1N VCM parkn parkp VDD VSS fp_fbswitch_tgate
Xp2p L2P VCM parkn parkp VDD VSS fp_fbswitch_tgate
Xp2n L2N VCM parkn parkp VDD VSS fp_fbswitch_tgate

.ends fp_fbswitch
