.include ../cells/fp_dacres.spice
.param period=7.8125n

* SUPPLIES
Vdd vddsrc 0 {vdd}
Rdd vddsrc vdd 0.5
Ven ensrc 0 pwl(0 0 5n 0 5.1n {vdd})
Ren ensrc en 1k

* CLOCKS
* Comparator k decides at the rising edge of period k + 1 + 4m, about 0.2 ns
* into the period, as the phase generator's comparator clocks do. Each clock
* passes the phase generator's last two stages.
Vck0 ck0src 0 pulse(0 {vdd} {0.05n + 1*period} 100p 100p {period/2 - 100p} {4*period})
Vck1 ck1src 0 pulse(0 {vdd} {0.05n + 2*period} 100p 100p {period/2 - 100p} {4*period})
Vck2 ck2src 0 pulse(0 {vdd} {0.05n + 3*period} 100p 100p {period/2 - 100p} {4*period})
Vck3 ck3src 0 pulse(0 {vdd} {0.05n + 4*period} 100p 100p {period/2 - 100p} {4*period})
Rck0 ck0src ck0in 50
Rck1 ck1src ck1in 50
Rck2 ck2src ck2in 50
Rck3 ck3src ck3in 50
Xck0gate ck0in ck0b vdd 0 core_bench_inv wn=1 wp=0.5
Xck1gate ck1in ck1b vdd 0 core_bench_inv wn=1 wp=0.5
Xck2gate ck2in ck2b vdd 0 core_bench_inv wn=1 wp=0.5
Xck3gate ck3in ck3b vdd 0 core_bench_inv wn=1 wp=0.5
Xck0drive ck0b ck0 vdd 0 core_bench_inv wn=1 wp=3
Xck1drive ck1b ck1 vdd 0 core_bench_inv wn=1 wp=3
Xck2drive ck2b ck2 vdd 0 core_bench_inv wn=1 wp=3
Xck3drive ck3b ck3 vdd 0 core_bench_inv wn=1 wp=3
Cck0 ck0 0 15f   $ fp_top wire estimate
Cck1 ck1 0 15f   $ fp_top wire estimate
Cck2 ck2 0 15f   $ fp_top wire estimate
Cck3 ck3 0 15f   $ fp_top wire estimate

* WINDOWS
* Window k opens half a period after comparator k decides and stays open for
* the period less the gap. Each is gated by EN, as the phase generator holds
* every window low in power-down.
Vw0 w0src 0 pulse(0 {vdd} {4.2n + 1*period} 100p 100p 7.3n {4*period})
Vw1 w1src 0 pulse(0 {vdd} {4.2n + 2*period} 100p 100p 7.3n {4*period})
Vw2 w2src 0 pulse(0 {vdd} {4.2n + 3*period} 100p 100p 7.3n {4*period})
Vw3 w3src 0 pulse(0 {vdd} {4.2n + 4*period} 100p 100p 7.3n {4*period})
Xw0gate w0src en w0b vdd 0 core_bench_nand2
Xw1gate w1src en w1b vdd 0 core_bench_nand2
Xw2gate w2src en w2b vdd 0 core_bench_nand2
Xw3gate w3src en w3b vdd 0 core_bench_nand2
Xw0drive w0b w0 vdd 0 core_bench_inv wn=1 wp=2
Xw1drive w1b w1 vdd 0 core_bench_inv wn=1 wp=2
Xw2drive w2b w2 vdd 0 core_bench_inv wn=1 wp=2
Xw3drive w3b w3 vdd 0 core_bench_inv wn=1 wp=2
Cw0 w0 0 15f   $ fp_top wire estimate
Cw1 w1 0 15f   $ fp_top wire estimate
Cw2 w2 0 15f   $ fp_top wire estimate
Cw3 w3 0 15f   $ fp_top wire estimate

* REFERENCES, COMMON MODE AND VIRTUAL GROUNDS
Vrefp refpsrc 0 0.9
Rrefp refpsrc vrefp 10
Vrefn refnsrc 0 0.3
Rrefn refnsrc vrefn 10
Vcm cmsrc 0 0.6
Rcm cmsrc vcm 500
Vground ground 0 0.6
Rg1p ground g1p 200
Rg1n ground g1n 200
Rg2p ground g2p 200
Rg2n ground g2n 200

* DEVICE UNDER TEST
Xcore vdd 0 en vcm inp inn g1p g1n g2p g2n ck0 ck1 ck2 ck3 w0 w1 w2 w3 q0 q1 q2 q3
+ l1p0 l1n0 l2p0 l2n0 l1p1 l1n1 l2p1 l2n1 l1p2 l1n2 l2p2 l2n2 l1p3 l1n3 l2p3 l2n3 fp_core

* FEEDBACK LEGS AND OUTPUT LOADS
Xlegs0 0 vrefp vrefn l1p0 l1n0 l2p0 l2n0 fp_dacres
Xlegs1 0 vrefp vrefn l1p1 l1n1 l2p1 l2n1 fp_dacres
Xlegs2 0 vrefp vrefn l1p2 l1n2 l2p2 l2n2 fp_dacres
Xlegs3 0 vrefp vrefn l1p3 l1n3 l2p3 l2n3 fp_dacres
* DOUT mux and D pin
Cq0 q0 0 35f
Cq1 q1 0 35f
Cq2 q2 0 35f
Cq3 q3 0 35f

.subckt core_bench_nand2 a b y vdd vss
Xna y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends core_bench_nand2

.subckt core_bench_inv a y vdd vss wn=1 wp=1
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.25 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends core_bench_inv
