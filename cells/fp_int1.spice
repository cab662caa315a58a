.subckt fp_int1 VDD VSS EN IB VCM VGP VGN OUTP OUTN
Xota VDD VSS EN IB VCM VGP VGN OUTP OUTN fp_ota1
Xnetwork VDD VSS EN VGP VGN OUTP OUTN fp_int1_network
.ends fp_int1

.subckt fp_int1_network VDD VSS EN VGP VGN OUTP OUTN

* ENABLE
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58

* INTEGRATING CAPS
* 1.836 pF, the loop's 1.74 pF for RC centred at 0.95 of nominal. The lowest RC
* (0.73) with the OTAs' lag sets the upper end, and the resonator's zero holds
* the noise shaping at the highest (1.33).
XC1P VGP OUTN sky130_fd_pr__cap_mim_m3_1 w=30.16 l=30.16
XC1N VGN OUTP sky130_fd_pr__cap_mim_m3_1 w=30.16 l=30.16

* RESET
XMRPN VGP ENB OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRPP VGP EN OUTN VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRNN VGN ENB OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRNP VGN EN OUTP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fp_int1_network
