.subckt fp_core VDD VSS EN VCM INP INN G1P G1N G2P G2N CK0 CK1 CK2 CK3 W0 W1 W2 W3 Q0 Q1 Q2 Q3
+ L1P0 L1N0 L2P0 L2N0 L1P1 L1N1 L2P1 L2N1 L1P2 L1N2 L2P2 L2N2 L1P3 L1N3 L2P3 L2N3

* SLICES
* One comparator and the steering of its own path in each. Q also leaves for the
* DOUT mux and the D pin.
XCMP0 VDD VSS EN CK0 INP INN Q0 QB0 fp_comparator
XSW0 VDD VSS EN W0 Q0 QB0 VCM L1P0 L1N0 L2P0 L2N0 G1P G1N G2P G2N fp_fbswitch
XCMP1 VDD VSS EN CK1 INP INN Q1 QB1 fp_comparator
XSW1 VDD VSS EN W1 Q1 QB1 VCM L1P1 L1N1 L2P1 L2N1 G1P G1N G2P G2N fp_fbswitch
XCMP2 VDD VSS EN CK2 INP INN Q2 QB2 fp_comparator
XSW2 VDD VSS EN W2 Q2 QB2 VCM L1P2 L1N2 L2P2 L2N2 G1P G1N G2P G2N fp_fbswitch
XCMP3 VDD VSS EN CK3 INP INN Q3 QB3 fp_comparator
XSW3 VDD VSS EN W3 Q3 QB3 VCM L1P3 L1N3 L2P3 L2N3 G1P G1N G2P G2N fp_fbswitch

.ends fp_core

* WIRE ESTIMATES
* Benches that instantiate the schematic slices attach these by hierarchical
* name. The drawn core carries its own wiring, so these loads stay out of the
* cells, and LVS compares devices alone.
.subckt fp_comparator_wires VSS reset tail xp xn outp outn
Creset reset VSS 2f
Ctail tail VSS 3f
Cxp xp VSS 3f
Cxn xn VSS 3f
Coutp outp VSS 2f
Coutn outn VSS 2f
.ends fp_comparator_wires

.subckt fp_fbswitch_wires VSS straightn crossn parkn straightp crossp parkp
Cstraightn straightn VSS 3f
Ccrossn crossn VSS 3f
Cparkn parkn VSS 3f
Cstraightp straightp VSS 3f
Ccrossp crossp VSS 3f
Cparkp parkp VSS 3f
.ends fp_fbswitch_wires
