.subckt fp_resonator VSS G1P G1N O2P O2N

* IN-BAND NTF ZERO
* Each side feeds INT2's opposite output back into INT1's virtual ground, with
* the same sign as the feedback legs, which puts the NTF zero near 600 kHz with
* C1 = 1.84 pF and C2 = 0.53 pF. xhigh_po keeps the spread capacitance to about
* 20 fF a side, so the zero sees under 1.1 degrees of lag. Eight segments model
* that capacitance along the strip.
XRP1 O2N RP1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=37.3  ; 2.2 MOhm in eight
XRP2 RP1 RP2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=37.3
XRP3 RP2 RP3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=37.3
XRP4 RP3 RP4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=37.3
XRP5 RP4 RP5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=37.3
XRP6 RP5 RP6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=37.3
XRP7 RP6 RP7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=37.3
XRP8 RP7 G1P VSS sky130_fd_pr__res_xhigh_po w=0.35 l=37.3
XRN1 O2P RN1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=37.3
XRN2 RN1 RN2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=37.3
XRN3 RN2 RN3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=37.3
XRN4 RN3 RN4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=37.3
XRN5 RN4 RN5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=37.3
XRN6 RN5 RN6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=37.3
XRN7 RN6 RN7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=37.3
XRN8 RN7 G1N VSS sky130_fd_pr__res_xhigh_po w=0.35 l=37.3

* WIRE ESTIMATES
* About 150 um of metal 2 from INT2's outputs to INT1's inputs.
CWP O2N VSS 6f
CWN O2P VSS 6f
.ends fp_resonator
