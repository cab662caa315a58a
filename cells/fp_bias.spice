.subckt fp_bias VDD VSS EN IB1 IB2

* ENABLE
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMHEAD VDDB ENB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; holds the lvt core off in power-down

* BETA MULTIPLIER
XMP1 VN VBP VDDB VDDB sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2 VBP VBP VDDB VDDB sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN1 VN VN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; 0.5 uA/um, weak inversion
XMN2 VBP VN VRS VSS sky130_fd_pr__nfet_01v8 W=80 L=2 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58  ; 4x MN1
XRS VRS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=24  ; 5.8 kOhm, about 10 uA a branch at tt

* OUTPUTS
XMO1 IB1 VN VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=2 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; 2:1, OTA1 runs at twice the current of OTA2
XMO2 IB2 VN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; 1:1

* START-UP
* While SU is high MSUI pulls VBP toward VN. Once VN rises, MSUD pulls SU low and MSUI is off.
XMSUP1 SUM VSS VDDB VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; two long devices keep the pull-up below the pull-down
XMSUP2 SU VSS SUM VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSUD SU VN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSUI VBP SU VN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER-DOWN CLAMP
XMCN VN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCS SU ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58

CVN VN VSS 5f  ; wire estimate
.ends fp_bias
