fp_core feedback charge into each integrator's virtual grounds, window by window, on a chosen bit sequence
.include ../cells/fp_core.spice
.include ../cells/fp_int1.spice
.include ../cells/fp_int2.spice
.param period=7.8125n clockstart=3n

* SUPPLY AND ENABLES
* The references, bias and integrators are enabled from the start, so the
* operating point holds both integrators in their working state. The phase
* generator and the core take EN at 1 ns, which clears the counter and the
* comparator latches before the first clock edge.
Vdd vddsrc 0 {vdd}
Rdd vddsrc VDD 0.5
Vena enasrc 0 {vdd}
Rena enasrc ENA 1k
Ven ensrc 0 pwl(0 0 1n 0 1.1n {vdd})
Ren ensrc EN 1k

* REFERENCE PAIR
Vrefp refpsrc 0 0.9
Rrefp refpsrc VREFP 10
Crefp VREFP 0 100n
Vrefn refnsrc 0 0.3
Rrefn refnsrc VREFN 10
Crefn VREFN 0 100n
Xdiv VDD 0 ENA VREFP VREFN VCM fp_refdiv
Xbias VDD 0 ENA IB1 IB2 fp_bias

* CLOCK
Vclk clksrc 0 pulse(0 {vdd} {clockstart} 100p 100p {period/2 - 100p} {period})
Rclk clksrc CLK 50
Cclk CLK 0 0.5p

* INTEGRATORS
* The input pins sit at VCM, so each virtual ground receives the core's
* charge alone.
Xin VDD 0 ENA 0 VCM VCM VCM G1P G1N fp_input
Xint1 VDD 0 ENA IB1 VCM G1P G1N O1P O1N fp_int1
CWO1P O1P 0 10f  ; fp_top wire estimate
CWO1N O1N 0 10f
Xint2 VDD 0 ENA IB2 VCM O1P O1N G2P G2N O2P O2N fp_int2
CWO2P O2P 0 12f
CWO2N O2N 0 12f

* DC HOLD
* A 1 H choke from VCM plus half the output difference sets each operating
* point and carries no measurable charge in one run. The bit sequence keeps
* both integrators within their range without it.
Eh1p H1P VCM O1N O1P 0.5
Eh1n H1N VCM O1P O1N 0.5
Lh1p H1P G1P 1
Lh1n H1N G1N 1
Eh2p H2P VCM O2N O2P 0.5
Eh2n H2N VCM O2P O2N 0.5
Lh2p H2P G2P 1
Lh2n H2N G2N 1

* CHARGE SENSE
* Positive current flows from the core into a virtual ground.
Vq1p G1PC G1P 0
Vq1n G1NC G1N 0
Vq2p G2PC G2P 0
Vq2n G2NC G2N 0

* COMPARATOR INPUTS
* In place of INT2's outputs, a source behind 300 Ohm sets each decision. The
* input steps 2 ns before every falling clock edge, at which the next
* comparator clock rises, to +-50 mV for the next bit of the sequence below.
* Eight bits take every slice through both bits first. The 52 after them come
* in groups of four with two ones each, so neither integrator runs off, and
* every path sees each pair of its own last two bits three times. Decision n
* is taken at the falling edge clockstart + (n + 1/2) period.
Vinp inpsrc 0 pwl(0 0.6)
Vinn innsrc 0 pwl(0 0.6)
Rinp inpsrc INP 300
Rinn innsrc INN 300
CWINP INP 0 12f  ; fp_top wire estimate
CWINN INN 0 12f

* CORE, PHASES AND LEGS
Xcore VDD 0 EN VCM INP INN G1PC G1NC G2PC G2NC CK0 CK1 CK2 CK3 W0 W1 W2 W3 Q0 Q1 Q2 Q3
+ L1P0 L1N0 L2P0 L2N0 L1P1 L1N1 L2P1 L2N1 L1P2 L1N2 L2P2 L2N2 L1P3 L1N3 L2P3 L2N3 fp_core
Xph VDD 0 EN CLK Q0 Q1 Q2 Q3 W0 W1 W2 W3 CK0 CK1 CK2 CK3 DOUT GCLK fp_phases
Xdac0 0 VREFP VREFN L1P0 L1N0 L2P0 L2N0 fp_dacres
Xdac1 0 VREFP VREFN L1P1 L1N1 L2P1 L2N1 fp_dacres
Xdac2 0 VREFP VREFN L1P2 L1N2 L2P2 L2N2 fp_dacres
Xdac3 0 VREFP VREFN L1P3 L1N3 L2P3 L2N3 fp_dacres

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
CD0 Q0 0 20f
CD1 Q1 0 20f
CD2 Q2 0 20f
CD3 Q3 0 20f
CDOUT DOUT 0 20f
CGCLK GCLK 0 20f

.options klu

* The schematic core finds no operating point with EN low, where the park and
* steering stacks leave inner nodes between off devices. A 1 TOhm shunt on
* every node lets it start; the extracted core gives the same charges with
* and without it.
.options rshunt=1e12

.control
set num_threads=1

* BIT SEQUENCE
compose bits values 0 1 1 0 1 0 0 1
+ 1 1 0 0 0 1 1 0 0 0 1 1 0 0 1 1 1 1 0 0 1 0 0 1 1 0 0 1
+ 0 1 1 0 0 1 0 1 1 0 1 0 0 0 1 1 1 1 0 0 1 1 0 0
let period = 7.8125e-9
let start = 3e-9
let swing = 50e-3
set plus = ( 0 0.6 )
set minus = ( 0 0.6 )
let n = 0
while n lt length(bits)
  let at = start + (n + 0.5) * period - 2e-9
  let settled = at + 0.1e-9
  let dv = swing * (2 * bits[n] - 1)
  let vp = 0.6 + dv / 2
  let vn = 0.6 - dv / 2
  set plus = ( $plus $&at $&vp )
  set minus = ( $minus $&at $&vn )
  set plus = ( $plus $&settled $&vp )
  set minus = ( $minus $&settled $&vn )
  let n = n + 1
end
alter @vinp[pwl] = [ $plus ]
alter @vinn[pwl] = [ $minus ]

* RUN
* The sine's tolerances, so the figures compare with its runs.
option reltol=3e-4 trtol=7
save v(CLK) v(W0) v(W1) v(W2) v(W3) v(Q0) v(Q1) v(Q2) v(Q3) v(VDD) v(VCM) v(O1P) v(O1N) v(O2P) v(O2N) v(G1P) v(G1N) v(G2P) v(G2N) i(Vq1p) i(Vq1n) i(Vq2p) i(Vq2n)
tran 20p 490n 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata charge.txt v(CLK) v(W0) v(W1) v(W2) v(W3) v(Q0) v(Q1) v(Q2) v(Q3) v(VDD) v(VCM) v(O1P) v(O1N) v(O2P) v(O2N) v(G1P) v(G1N) v(G2P) v(G2N) i(Vq1p) i(Vq1n) i(Vq2p) i(Vq2n)
quit
.endc
.end
