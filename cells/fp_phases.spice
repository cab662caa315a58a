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

* FLOPS
* Master is transparent while ck is low, so the output changes on the rising
* edge of ck. Swap ck and ckb for a falling-edge flop. The devices between the
* master and q are wide because their mismatch sets the window widths.
.subckt fp_phases_dff d q qn ck ckb vdd vss
Xin d master ckb ck vdd vss fp_phases_tgate
Xm1 master masterb vdd vss fp_phases_inv wn=3 wp=6
Xm2 masterb masterf vdd vss fp_phases_inv wn=0.42 wp=0.42   $ weak keeper
Xmhold masterf master ck ckb vdd vss fp_phases_tgate
Xpass masterb slave ck ckb vdd vss fp_phases_tgate wn=3 wp=4.5
Xs1 slave q vdd vss fp_phases_inv wn=4 wp=8
Xs2 q qn vdd vss fp_phases_inv wn=1 wp=2
Xshold qn slave ckb ck vdd vss fp_phases_tgate
.ends fp_phases_dff

* Set flop: q is forced high while setb is low. The clock stands low then,
* so only the slave needs the set.
.subckt fp_phases_dffs d q qn ck ckb setb vdd vss
Xin d master ckb ck vdd vss fp_phases_tgate
Xm1 master masterb vdd vss fp_phases_inv
Xm2 masterb masterf vdd vss fp_phases_inv wn=0.42 wp=0.42   $ weak keeper
Xmhold masterf master ck ckb vdd vss fp_phases_tgate
Xpass masterb slave ck ckb vdd vss fp_phases_tgate
Xs1 slave setb q vdd vss fp_phases_nand2 wn=1 wp=1.5
Xs2 q qn vdd vss fp_phases_inv wn=0.75 wp=1.5
Xshold qn slave ckb ck vdd vss fp_phases_tgate
.ends fp_phases_dffs

.subckt fp_phases VDD VSS EN CLK Q0 Q1 Q2 Q3 W0 W1 W2 W3 CK0 CK1 CK2 CK3 DOUT GCLK

* CLOCK GATE AND BUFFERS
* The retiming flops get a buffer pair of their own. The counter, comparator
* clocks and DOUT toggle with the data and would otherwise move the edges
* that open and close the windows.
Xgate CLK EN clockb VDD VSS fp_phases_nand2 wn=6 wp=6   $ drives both buffer pairs
Xbuf1 clockb clock VDD VSS fp_phases_inv wn=6 wp=12
Xbuf2 clock clockn VDD VSS fp_phases_inv wn=6 wp=12
Xcbuf1 clockb count VDD VSS fp_phases_inv wn=2 wp=4
Xcbuf2 count countn VDD VSS fp_phases_inv wn=2 wp=4
Xbuf3 countn GCLK VDD VSS fp_phases_inv wn=1 wp=2
Cclock clock VSS 5f   $ wire estimate
Cclockn clockn VSS 5f   $ wire estimate
Ccount count VSS 8f   $ wire estimate
Ccountn countn VSS 8f   $ wire estimate

* JOHNSON COUNTER
* EN low sets both stages, state 11, which is one of the four counting states.
Xcounta countbn counta countan count countn EN VDD VSS fp_phases_dffs
Xcountb counta countb countbn count countn EN VDD VSS fp_phases_dffs

* DECODE
Xdec0 counta countb phase0 VDD VSS fp_phases_nor2
Xdec1 countan countb phase1 VDD VSS fp_phases_nor2
Xdec2 countan countbn phase2 VDD VSS fp_phases_nor2
Xdec3 counta countbn phase3 VDD VSS fp_phases_nor2

* RETIMING
Xretime0 phase0 ready0 ready0n clock clockn VDD VSS fp_phases_dff
Xretime1 phase1 ready1 ready1n clock clockn VDD VSS fp_phases_dff
Xretime2 phase2 ready2 ready2n clock clockn VDD VSS fp_phases_dff
Xretime3 phase3 ready3 ready3n clock clockn VDD VSS fp_phases_dff

* NON-OVERLAP AND WINDOW DRIVERS
* A window opens only once the previous one has closed at its driver input.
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

* COMPARATOR CLOCKS
* CKk is the second half of the period before window k. The NAND pull-up is
* kept weak so that the falling edge lags and the pulse is not shorter than T/2.
Xckg0 phase0 countn EN clock0b VDD VSS fp_phases_nand3 wn=1 wp=0.5
Xckg1 phase1 countn EN clock1b VDD VSS fp_phases_nand3 wn=1 wp=0.5
Xckg2 phase2 countn EN clock2b VDD VSS fp_phases_nand3 wn=1 wp=0.5
Xckg3 phase3 countn EN clock3b VDD VSS fp_phases_nand3 wn=1 wp=0.5
Xckd0 clock0b CK0 VDD VSS fp_phases_inv wn=1 wp=3
Xckd1 clock1b CK1 VDD VSS fp_phases_inv wn=1 wp=3
Xckd2 clock2b CK2 VDD VSS fp_phases_inv wn=1 wp=3
Xckd3 clock3b CK3 VDD VSS fp_phases_inv wn=1 wp=3
Cck0 CK0 VSS 5f   $ wire estimate
Cck1 CK1 VSS 5f   $ wire estimate
Cck2 CK2 VSS 5f   $ wire estimate
Cck3 CK3 VSS 5f   $ wire estimate

* BIT MUX AND DOUT
* The mux is steered by the counter, which at the falling edge already holds
* the state after the open window (10 while W0 is open), so the bits never
* load the retiming flops.
Xsel0 Q0 bitpair0 counta countan VDD VSS fp_phases_tgate
Xsel3 Q3 bitpair0 countan counta VDD VSS fp_phases_tgate
Xsel1 Q1 bitpair1 counta countan VDD VSS fp_phases_tgate
Xsel2 Q2 bitpair1 countan counta VDD VSS fp_phases_tgate
Xselb0 bitpair0 bit countbn countb VDD VSS fp_phases_tgate
Xselb1 bitpair1 bit countb countbn VDD VSS fp_phases_tgate
Xdout bit DOUT doutn countn count VDD VSS fp_phases_dff

.ends fp_phases
