.subckt fp_resonator VSS G1P G1N O2P O2N

* IN-BAND NTF ZERO
* Each side feeds INT2's opposite output back into INT1's virtual ground, with
* the same sign as the feedback legs, which puts the NTF zero near 600 kHz with
* C1 = 1.84 pF and C2 = 0.53 pF. Eight segments model the strip's spread
* capacitance, about 80 fF a side, which lags the zero by 6 to 9 degrees.
* xhigh_po would need a sixth of the area, but its voltage-coefficient
* expression overflows in Newton's first steps at some operating points.
XRP1 O2N RP1 VSS sky130_fd_pr__res_high_po w=0.35 l=275.4  ; 2.2 MOhm in eight
XRP2 RP1 RP2 VSS sky130_fd_pr__res_high_po w=0.35 l=275.4
XRP3 RP2 RP3 VSS sky130_fd_pr__res_high_po w=0.35 l=275.4
XRP4 RP3 RP4 VSS sky130_fd_pr__res_high_po w=0.35 l=275.4
XRP5 RP4 RP5 VSS sky130_fd_pr__res_high_po w=0.35 l=275.4
XRP6 RP5 RP6 VSS sky130_fd_pr__res_high_po w=0.35 l=275.4
XRP7 RP6 RP7 VSS sky130_fd_pr__res_high_po w=0.35 l=275.4
XRP8 RP7 G1P VSS sky130_fd_pr__res_high_po w=0.35 l=275.4
XRN1 O2P RN1 VSS sky130_fd_pr__res_high_po w=0.35 l=275.4
XRN2 RN1 RN2 VSS sky130_fd_pr__res_high_po w=0.35 l=275.4
XRN3 RN2 RN3 VSS sky130_fd_pr__res_high_po w=0.35 l=275.4
XRN4 RN3 RN4 VSS sky130_fd_pr__res_high_po w=0.35 l=275.4
XRN5 RN4 RN5 VSS sky130_fd_pr__res_high_po w=0.35 l=275.4
XRN6 RN5 RN6 VSS sky130_fd_pr__res_high_po w=0.35 l=275.4
XRN7 RN6 RN7 VSS sky130_fd_pr__res_high_po w=0.35 l=275.4
XRN8 RN7 G1N VSS sky130_fd_pr__res_high_po w=0.35 l=275.4

* WIRE ESTIMATES
* About 150 um of metal 2 from INT2's outputs to INT1's inputs.
CWP O2N VSS 6f
CWN O2P VSS 6f
.ends fp_resonator
