.subckt fp_int2 VDD VSS EN IB VCM INP INN VGP VGN OUTP OUTN
Xota VDD VSS EN IB VCM VGP VGN OUTP OUTN fp_ota
Xnetwork VDD VSS EN INP INN VGP VGN OUTP OUTN fp_int2_network
.ends fp_int2

.subckt fp_int2_network VDD VSS EN INP INN VGP VGN OUTP OUTN

* ENABLE
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58

* INPUT RESISTORS
XR2P INP VGP VSS sky130_fd_pr__res_high_po w=1.41 l=140.8  ; 32.7 kOhm
XR2N INN VGN VSS sky130_fd_pr__res_high_po w=1.41 l=140.8

* INTEGRATING CAPS WITH SERIES ZERO
* Cz across Rz cancels most of the pole that Rz makes with the virtual-ground capacitance,
* which would otherwise take most of the phase margin of a loop crossing near 300 MHz. It
* delays the Rz term by Rz x Cz (0.7 ns at tt, 1.0 ns at ss_hot) before the next sample 3 ns on.
* A larger Cz buys phase margin at ss_cold and costs step share at ss_hot.
XC2P VGP ZP sky130_fd_pr__cap_mim_m3_1 w=16.10 l=16.10  ; 0.528 pF, RC centred at 0.95 as C1
XRZP ZP OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=38.7  ; 9.2 kOhm
XCZP ZP OUTN sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1  ; 78 fF
XC2N VGN ZN sky130_fd_pr__cap_mim_m3_1 w=16.10 l=16.10
XRZN ZN OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=38.7
XCZN ZN OUTP sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1

* RESET
XMRPN VGP ENB ZP VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRPP VGP EN ZP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRNN VGN ENB ZN VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRNP VGN EN ZN VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fp_int2_network
