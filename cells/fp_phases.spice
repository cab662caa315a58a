* GATES
* Every device is L = 0.25 um to keep leakage small in power-down, when the
* clock still runs into the first gate.
.subckt fp_phases_inv a y vdd vss wn=0.5 wp=1
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.25 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends fp_phases_inv

.subckt fp_phases_nand2 a b y vdd vss wn=0.75 wp=1
Xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.25 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.25 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends fp_phases_nand2

.subckt fp_phases_nand3 a b c y vdd vss wn=1 wp=1
Xna y a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.25 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.25 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.25 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends fp_phases_nand3

* a is the PMOS on the supply side, b the one at the output
.subckt fp_phases_nor2 a b y vdd vss wn=0.5 wp=2
Xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.25 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.25 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends fp_phases_nor2

* conducts while on is high and onb low
.subckt fp_phases_tgate a b on onb vdd vss wn=0.5 wp=0.75
Xn a on b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.25 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp a onb b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends fp_phases_tgate

* LATCHES AND FLOPS
* Retiming latch, transparent while ck is high. Its input comes from the
* decoder, which moves only after the falling edge, so each window opens and
* closes when the rising edge opens its latch. The pass gate and q driver are
* wide because their mismatch sets the window widths. EN low forces qn high,
* and the hold gate passes it on, which clears q.
.subckt fp_phases_latch d q qn ck ckb en vdd vss
Xpass d slave ck ckb vdd vss fp_phases_tgate wn=3 wp=4.5
Xout slave q vdd vss fp_phases_inv wn=4 wp=8
Xfeed q en qn vdd vss fp_phases_nand2 wn=1 wp=1
Xhold qn slave ckb ck vdd vss fp_phases_tgate
.ends fp_phases_latch

* Master is transparent while ck is low, so the output changes on the rising
* edge of ck.
.subckt fp_phases_dff d q qn ck ckb vdd vss
Xin d master ckb ck vdd vss fp_phases_tgate
Xm1 master masterb vdd vss fp_phases_inv
Xm2 masterb masterf vdd vss fp_phases_inv wn=0.42 wp=0.42   $ weak keeper
Xmhold masterf master ck ckb vdd vss fp_phases_tgate
Xpass masterb slave ck ckb vdd vss fp_phases_tgate
Xs1 slave q vdd vss fp_phases_inv wn=2 wp=4   $ DOUT pin
Xs2 q qn vdd vss fp_phases_inv
Xshold qn slave ckb ck vdd vss fp_phases_tgate
.ends fp_phases_dff

* Counter flop, cleared in the master. A stopped clock leaves ck high, so the
* slave is transparent and EN low clears q through masterb.
.subckt fp_phases_dffr d q qn ck ckb en vdd vss
Xin d master ckb ck vdd vss fp_phases_tgate
Xm1 master en masterb vdd vss fp_phases_nand2 wn=2 wp=2
Xm2 masterb masterf vdd vss fp_phases_inv wn=0.42 wp=0.42   $ weak keeper
Xmhold masterf master ck ckb vdd vss fp_phases_tgate
Xpass masterb slave ck ckb vdd vss fp_phases_tgate wn=2 wp=3
Xs1 slave q vdd vss fp_phases_inv wn=3 wp=6
Xs2 q qn vdd vss fp_phases_inv wn=3 wp=6
Xshold qn slave ckb ck vdd vss fp_phases_tgate
.ends fp_phases_dffr

.subckt fp_phases VDD VSS EN CLK Q0 Q1 Q2 Q3 W0 W1 W2 W3 CK0 CK1 CK2 CK3 DOUT GCLK

* CLOCK GATE AND BUFFERS
* The retiming latches get a buffer pair of their own. The counter, comparator
* clocks and DOUT toggle with the data and would otherwise move the edges
* that open and close the windows.
Xgate CLK EN clockb VDD VSS fp_phases_nand2 wn=6 wp=6   $ drives both buffer pairs
Xbuf1 clockb clock VDD VSS fp_phases_inv wn=6 wp=12
Xbuf2 clock clockn VDD VSS fp_phases_inv wn=6 wp=12
Xcbuf1 clockb count VDD VSS fp_phases_inv wn=3 wp=6
Xcbuf2 count countn VDD VSS fp_phases_inv wn=6 wp=12
Xbuf3 countn GCLK VDD VSS fp_phases_inv wn=1 wp=2
Cclock clock VSS 5f   $ wire estimate
Cclockn clockn VSS 5f   $ wire estimate
Ccount count VSS 8f   $ wire estimate
Ccountn countn VSS 8f   $ wire estimate

* JOHNSON COUNTER
* The counter steps on the falling edge. EN low clears both stages, state 00,
* which is one of the four counting states.
Xcounta countbn counta countan countn count EN VDD VSS fp_phases_dffr
Xcountb counta countb countbn countn count EN VDD VSS fp_phases_dffr

* DECODE
* phasekb is low from the falling edge before window k to the falling edge
* inside it. Its inverter drives the latch as a flop's master would, and keeps
* the counter outputs, which feed two decoders each, off the window edges.
Xdec0 counta countb phase0 VDD VSS fp_phases_nor2 wn=2 wp=4
Xdec1 countb countan phase1 VDD VSS fp_phases_nor2 wn=2 wp=4
Xdec2 countan countbn phase2 VDD VSS fp_phases_nor2 wn=2 wp=4
Xdec3 countbn counta phase3 VDD VSS fp_phases_nor2 wn=2 wp=4
Xdrive0 phase0 phase0b VDD VSS fp_phases_inv wn=3 wp=6
Xdrive1 phase1 phase1b VDD VSS fp_phases_inv wn=3 wp=6
Xdrive2 phase2 phase2b VDD VSS fp_phases_inv wn=3 wp=6
Xdrive3 phase3 phase3b VDD VSS fp_phases_inv wn=3 wp=6

* RETIMING
Xretime0 phase0b ready0 ready0n clock clockn EN VDD VSS fp_phases_latch
Xretime1 phase1b ready1 ready1n clock clockn EN VDD VSS fp_phases_latch
Xretime2 phase2b ready2 ready2n clock clockn EN VDD VSS fp_phases_latch
Xretime3 phase3b ready3 ready3n clock clockn EN VDD VSS fp_phases_latch

* NON-OVERLAP AND WINDOW DRIVERS
* A window opens only once the previous one has closed at its driver input.
* EN holds every window low even before the latches have cleared.
Xgap0 ready0 window3b EN window0b VDD VSS fp_phases_nand3 wn=16 wp=12
Xgap1 ready1 window0b EN window1b VDD VSS fp_phases_nand3 wn=16 wp=12
Xgap2 ready2 window1b EN window2b VDD VSS fp_phases_nand3 wn=16 wp=12
Xgap3 ready3 window2b EN window3b VDD VSS fp_phases_nand3 wn=16 wp=12
Xwin0 window0b W0 VDD VSS fp_phases_inv wn=8 wp=16
Xwin1 window1b W1 VDD VSS fp_phases_inv wn=8 wp=16
Xwin2 window2b W2 VDD VSS fp_phases_inv wn=8 wp=16
Xwin3 window3b W3 VDD VSS fp_phases_inv wn=8 wp=16
Cwin0 W0 VSS 5f   $ wire estimate
Cwin1 W1 VSS 5f   $ wire estimate
Cwin2 W2 VSS 5f   $ wire estimate
Cwin3 W3 VSS 5f   $ wire estimate

* COMPARATOR CLOCK DELAY
* The falling edge reaches the comparator clocks as late as the rising edge
* reaches the steering gates through the latch, window driver and slice, so
* each clock leads its window by half a period at every corner. EN low holds
* lateb high.
Xlate1 countn late1 VDD VSS fp_phases_inv wn=0.42 wp=1
Xlate2 late1 late2 VDD VSS fp_phases_inv wn=3 wp=6
Xlate3 late2 late3 VDD VSS fp_phases_inv wn=0.42 wp=1
Xlate4 late3 late4 VDD VSS fp_phases_inv wn=3 wp=6
Xlate5 late4 late5 VDD VSS fp_phases_inv wn=0.42 wp=1
Xlate6 late5 late6 VDD VSS fp_phases_inv wn=4 wp=8
Xlate late6 EN lateb VDD VSS fp_phases_nand2 wn=6 wp=6   $ four clock gates

* COMPARATOR CLOCKS
* CKk is high from the falling edge before window k to the rising edge that
* opens it, both through the delay above. The decoder must settle before
* lateb falls, or the clock of the window just closed pulses again, so the
* counter and decoder are sized for speed rather than size.
Xck0 phase0b lateb CK0 VDD VSS fp_phases_nor2 wn=1.5 wp=6
Xck1 phase1b lateb CK1 VDD VSS fp_phases_nor2 wn=1.5 wp=6
Xck2 phase2b lateb CK2 VDD VSS fp_phases_nor2 wn=1.5 wp=6
Xck3 phase3b lateb CK3 VDD VSS fp_phases_nor2 wn=1.5 wp=6
Cck0 CK0 VSS 5f   $ wire estimate
Cck1 CK1 VSS 5f   $ wire estimate
Cck2 CK2 VSS 5f   $ wire estimate
Cck3 CK3 VSS 5f   $ wire estimate

* BIT MUX AND DOUT
* The mux follows the open window through the latches' qn, which is off the
* edge path, so the bits never load the window edges. DOUT takes the bit at
* the falling edge inside the window.
Xpick0 ready0n pick0 VDD VSS fp_phases_inv
Xpick1 ready1n pick1 VDD VSS fp_phases_inv
Xpick2 ready2n pick2 VDD VSS fp_phases_inv
Xpick3 ready3n pick3 VDD VSS fp_phases_inv
Xsel0 Q0 bit pick0 ready0n VDD VSS fp_phases_tgate
Xsel1 Q1 bit pick1 ready1n VDD VSS fp_phases_tgate
Xsel2 Q2 bit pick2 ready2n VDD VSS fp_phases_tgate
Xsel3 Q3 bit pick3 ready3n VDD VSS fp_phases_tgate
Xdout bit DOUT doutn countn count VDD VSS fp_phases_dff

.ends fp_phases
