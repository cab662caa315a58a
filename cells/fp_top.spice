.subckt fp_top VDD VSS INP INN VREFP VREFN CLK EN TEST D0 D1 D2 D3 DOUT GCLK

* BIAS AND COMMON MODE
XBIAS VDD VSS EN IB1 IB2 fp_bias
XDIV VDD VSS EN VREFP VREFN VCM fp_refdiv

* INPUT AND INTEGRATORS
XIN VDD VSS EN TEST VCM INP INN G1P G1N fp_input
XINT1 VDD VSS EN IB1 VCM G1P G1N O1P O1N fp_int1
XINT2 VDD VSS EN IB2 VCM O1P O1N G2P G2N O2P O2N fp_int2
XRES VSS G1P G1N O2P O2N fp_resonator

* FEEDBACK RESISTORS
XDAC0 VSS VREFP VREFN L1P0 L1N0 L2P0 L2N0 fp_dacres
XDAC1 VSS VREFP VREFN L1P1 L1N1 L2P1 L2N1 fp_dacres
XDAC2 VSS VREFP VREFN L1P2 L1N2 L2P2 L2N2 fp_dacres
XDAC3 VSS VREFP VREFN L1P3 L1N3 L2P3 L2N3 fp_dacres

* COMPARATORS AND STEERING
XCORE VDD VSS EN VCM O2P O2N G1P G1N G2P G2N CK0 CK1 CK2 CK3 W0 W1 W2 W3 D0 D1 D2 D3
+ L1P0 L1N0 L2P0 L2N0 L1P1 L1N1 L2P1 L2N1 L1P2 L1N2 L2P2 L2N2 L1P3 L1N3 L2P3 L2N3 fp_core

* PHASES
XPH VDD VSS EN CLK D0 D1 D2 D3 W0 W1 W2 W3 CK0 CK1 CK2 CK3 DOUT GCLK fp_phases

* WIRE ESTIMATES
* Window and comparator clock lines cross from the phase generator to the core.
CWW0 W0 VSS 15f
CWW1 W1 VSS 15f
CWW2 W2 VSS 15f
CWW3 W3 VSS 15f
CWK0 CK0 VSS 15f
CWK1 CK1 VSS 15f
CWK2 CK2 VSS 15f
CWK3 CK3 VSS 15f
CWO1P O1P VSS 10f
CWO1N O1N VSS 10f

.ends fp_top
