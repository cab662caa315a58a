.subckt fp_ota1 VDD VSS EN IB VCM INP INN OUTP OUTN
Xcore VDD VSS EN IB VCM INP INN OUTP OUTN CMFB CMFB fp_ota1_core
.ends fp_ota1

* The common-mode control node leaves the core on two pins, CMO from the sense
* amplifier and CMI to the sinks, so that a testbench can break that loop.
.subckt fp_ota1_core VDD VSS EN IB VCM INP INN OUTP OUTN CMO CMI

* ENABLE
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIAS
* The diode switches sit at the sources, where the gate drive is the whole supply. Every
* branch is then held off by a standard-Vt NMOS in power-down.
XMBP IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; takes 20 uA from fp_bias, 1 uA/um
XMBCL IB EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP1 BN1 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; 40 uA, so that the sink gate line settles within the start-up
XMBS1 BN1S EN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMBN1 BN1 BN1 BN1S VSS sky130_fd_pr__nfet_01v8 W=59.2 L=4 nf=4 ad=17.168 as=17.168 pd=118.98 ps=118.98  ; half the fp_ota sink density
XMBC1 BN1 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBP2 BN2 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMBS2 BN2S EN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMBN2 BN2 BN2 BN2R VSS sky130_fd_pr__nfet_01v8 W=3.33 L=0.5 ad=0.966 as=0.966 pd=7.24 ps=7.24  ; NMOS cascode density
XRBN2 BN2R BN2S VSS sky130_fd_pr__res_high_po w=0.35 l=34  ; 0.23 V across the sinks
XMBC2 BN2 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBN3 BP2 BN1 BN1S VSS sky130_fd_pr__nfet_01v8 W=7.4 L=4 ad=2.146 as=2.146 pd=15.38 ps=15.38
XMBP3 BP2 BP2 BP2R VDD sky130_fd_pr__pfet_01v8_lvt W=4.67 L=0.5 ad=1.354 as=1.354 pd=9.92 ps=9.92  ; PMOS cascode density
XRBP2 VDD BP2R VSS sky130_fd_pr__res_high_po w=0.35 l=75  ; 0.4 V across the top sources
XMBN4 BT BN1 BN1S VSS sky130_fd_pr__nfet_01v8 W=29.6 L=4 nf=2 ad=8.584 as=8.584 pd=59.78 ps=59.78  ; 20 uA, for the same reason
XMBP4 BT BT VDD VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=4 nf=2 ad=8.7 as=8.7 pd=60.58 ps=60.58  ; strong inversion, for low noise

* INPUT PAIR
* INT1 passes up to 22.5 uA a side through C1, and its virtual-ground error is about
* 2I/gm, so this copy of fp_ota runs twice the pair current and three times the output branch.
XMTAIL TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=120 L=1 nf=12 ad=34.8 as=34.8 pd=240.58 ps=240.58  ; 120 uA, sets the virtual-ground error
XMINP FOLDN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=400 L=1 nf=40 ad=116.0 as=116.0 pd=800.58 ps=800.58  ; wider adds gate load on VG for little gm
XMINN FOLDP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=400 L=1 nf=40 ad=116.0 as=116.0 pd=800.58 ps=800.58

* FOLDED CASCODE
XMSFP FOLDP BN1 VSS VSS sky130_fd_pr__nfet_01v8 W=95.2 L=4 nf=4 ad=27.608 as=27.608 pd=190.98 ps=190.98  ; 65 uA, low density leaves margin at 0.2 V while the folding node swings
XMSFN FOLDN BN1 VSS VSS sky130_fd_pr__nfet_01v8 W=95.2 L=4 nf=4 ad=27.608 as=27.608 pd=190.98 ps=190.98
XMSCP FOLDP CMI VSS VSS sky130_fd_pr__nfet_01v8 W=59.2 L=4 nf=4 ad=17.168 as=17.168 pd=118.98 ps=118.98  ; 40 uA under common-mode control
XMSCN FOLDN CMI VSS VSS sky130_fd_pr__nfet_01v8 W=59.2 L=4 nf=4 ad=17.168 as=17.168 pd=118.98 ps=118.98
XMNCP OUTP BN2 FOLDP VSS sky130_fd_pr__nfet_01v8 W=30 L=0.5 nf=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMNCN OUTN BN2 FOLDN VSS sky130_fd_pr__nfet_01v8 W=30 L=0.5 nf=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMPCP OUTP BP2 TOPP VDD sky130_fd_pr__pfet_01v8_lvt W=42 L=0.5 nf=2 ad=12.18 as=12.18 pd=84.58 ps=84.58
XMPCN OUTN BP2 TOPN VDD sky130_fd_pr__pfet_01v8_lvt W=42 L=0.5 nf=2 ad=12.18 as=12.18 pd=84.58 ps=84.58
XMTOPP TOPP BT VDD VDD sky130_fd_pr__pfet_01v8_lvt W=67.5 L=4 nf=3 ad=19.575 as=19.575 pd=135.58 ps=135.58  ; 45 uA, twice the 22.5 uA a side of the Rin and Rdac1 legs
XMTOPN TOPN BT VDD VDD sky130_fd_pr__pfet_01v8_lvt W=67.5 L=4 nf=3 ad=19.575 as=19.575 pd=135.58 ps=135.58

* COMMON-MODE FEEDBACK
* The output common mode is sensed on a resistor pair, so the sense pair sees 0.6 V
* whatever the differential swing. A diode pair would run out of headroom at ss_cold.
XRSP OUTP CMS VSS sky130_fd_pr__res_high_po w=0.35 l=2500  ; 2.5 MOhm, costs about 2 dB of gain
XRSN OUTN CMS VSS sky130_fd_pr__res_high_po w=0.35 l=2500
XCSP OUTP CMS sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10  ; carries the sense above 100 kHz
XCSN OUTN CMS sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10
XMCT CT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=80 L=1 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58  ; 80 uA
XMCS CDUMP CMS CT CT sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMCR CMO VCM CT CT sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMCS1 CMOS EN VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.25 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMCD CMO CMO CMOS VSS sky130_fd_pr__nfet_01v8 W=59.2 L=4 nf=4 ad=17.168 as=17.168 pd=118.98 ps=118.98  ; 1:1 to the controlled sinks
XMCC CMO ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCS2 CDUMPS EN VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.25 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMCDD CDUMP CDUMP CDUMPS VSS sky130_fd_pr__nfet_01v8 W=59.2 L=4 nf=4 ad=17.168 as=17.168 pd=118.98 ps=118.98

CFOLDP FOLDP VSS 5f  ; wire estimate
CFOLDN FOLDN VSS 5f  ; wire estimate
COUTP OUTP VSS 5f  ; wire estimate
COUTN OUTN VSS 5f  ; wire estimate
.ends fp_ota1_core
