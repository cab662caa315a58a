.subckt fp_ota VDD VSS EN IB VCM INP INN OUTP OUTN
Xcore VDD VSS EN IB VCM INP INN OUTP OUTN CMFB CMFB fp_ota_core
.ends fp_ota

* The common-mode control node leaves the core on two pins, CMO from the sense
* amplifier and CMI to the sinks, so that a testbench can break that loop.
.subckt fp_ota_core VDD VSS EN IB VCM INP INN OUTP OUTN CMO CMI

* ENABLE
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIAS
* The diode switches sit at the sources, where the gate drive is the whole supply. Every
* branch is then held off by a standard-Vt NMOS in power-down. The sinks have no switch, so
* any drop across MBS1 or MCS1 is copied as extra sink current (a 7 mV drop put the output
* common mode 50 mV low at ff_hot). Those two switches carry their own diode alone and are wide.
XMBP IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; takes 10 uA from fp_bias, 10 um fingers for every copy
XMBCL IB EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP1 BN1 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMBS1 BN1S EN VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=0.25 nf=3 ad=11.6 as=11.6 pd=81.16 ps=81.16  ; carries the sink reference alone, under 1 mV at ff_hot
XMBN1C BN1 BN2 BN1X VSS sky130_fd_pr__nfet_01v8 W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; puts the reference sink at the folding-node voltage
XMBN1 BN1X BN1 BN1S VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  ; 10 uA per 3 um finger, as in every sink
XMBC1 BN1 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBP2 BN2 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBS2 BN2S EN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMBN2 BN2 BN2 BN2R VSS sky130_fd_pr__nfet_01v8 W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; NMOS cascode density
XRBN2 BN2R BN2S VSS sky130_fd_pr__res_high_po w=0.35 l=16  ; 0.25 V across the sinks at tt
XMBC2 BN2 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBN3 BP2 BN1 BN3S VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMBS3 BN3S EN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMBP3 BP2 BP2 BP2R VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; PMOS cascode density
XRBP2 VDD BP2R VSS sky130_fd_pr__res_high_po w=0.35 l=16  ; about 0.5 V across the top sources
XMBN4 BT1 BN1 BN3S VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMBN4C BT BN2 BT1 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; same drain voltage as the sinks
XMBP4C BT BP2 BTX VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; same drain voltage as the top sources
XMBP4 BTX BT VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMBTCL BT EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; holds the top sources off

* INPUT PAIR
* INT2's noise is shaped by INT1, so the pair is sized for gm against its gate capacitance,
* not for noise or offset.
XMTAIL TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=600 L=1 nf=60 ad=87 as=89.9 pd=617.4 ps=637.98  ; 600 uA, sets gm for the direct path
XMINP FOLDN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=200 L=0.35 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48  ; shortest lvt, about 0.25 pF on each virtual ground
XMINN FOLDP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=200 L=0.35 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48

* FOLDED CASCODE
* The sinks and the top sources are copied from references whose drains sit at the same
* voltage, because at L = 0.5 um the copies would otherwise be off by up to a quarter.
XMSFP FOLDP BN1 VSS VSS sky130_fd_pr__nfet_01v8 W=81 L=0.5 nf=27 ad=12.18 as=12.18 pd=92.12 ps=92.12  ; 270 uA, 3 um fingers to keep the folding node light
XMSFN FOLDN BN1 VSS VSS sky130_fd_pr__nfet_01v8 W=81 L=0.5 nf=27 ad=12.18 as=12.18 pd=92.12 ps=92.12
XMSCP FOLDP CMI VSS VSS sky130_fd_pr__nfet_01v8 W=54 L=0.5 nf=18 ad=7.83 as=8.7 pd=59.22 ps=65.8  ; 180 uA under common-mode control
XMSCN FOLDN CMI VSS VSS sky130_fd_pr__nfet_01v8 W=54 L=0.5 nf=18 ad=7.83 as=8.7 pd=59.22 ps=65.8
XMNCP OUTP BN2 FOLDP VSS sky130_fd_pr__nfet_01v8 W=60 L=0.35 nf=12 ad=10.15 as=8.7 pd=74.06 ps=63.48  ; short, for the folding-node pole
XMNCN OUTN BN2 FOLDN VSS sky130_fd_pr__nfet_01v8 W=60 L=0.35 nf=12 ad=10.15 as=8.7 pd=74.06 ps=63.48
XMPCP OUTP BP2 TOPP VDD sky130_fd_pr__pfet_01v8_lvt W=60 L=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XMPCN OUTN BP2 TOPN VDD sky130_fd_pr__pfet_01v8_lvt W=60 L=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XMTOPP TOPP BT VDD VDD sky130_fd_pr__pfet_01v8 W=120 L=1 nf=15 ad=18.56 as=18.56 pd=132.64 ps=132.64  ; 150 uA, standard Vt to hold the output branch off
XMTOPN TOPN BT VDD VDD sky130_fd_pr__pfet_01v8 W=120 L=1 nf=15 ad=18.56 as=18.56 pd=132.64 ps=132.64

* COMMON-MODE FEEDBACK
* The output common mode is sensed on a resistor pair, so the sense pair sees 0.6 V
* whatever the differential swing. A diode pair would run out of headroom at ss_cold.
XRSP OUTP CMS VSS sky130_fd_pr__res_high_po w=0.35 l=1000  ; 1 MOhm, its end capacitance loads the output
XRSN OUTN CMS VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XCSP OUTP CMS sky130_fd_pr__cap_mim_m3_1 w=3 l=3  ; carries the sense above a few MHz
XCSN OUTN CMS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMCT CT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=120 L=1 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06  ; 120 uA
XMCS CDUMP CMS CT CT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMCR CMO VCM CT CT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMCS1 CMOS EN VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=0.25 nf=3 ad=11.6 as=11.6 pd=81.16 ps=81.16  ; carries the CMFB diode alone, as MBS1 does
XMCD CMO CMO CMOS VSS sky130_fd_pr__nfet_01v8 W=18 L=0.5 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32  ; 1:3 to the controlled sinks
XMCC CMO ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCS2 CDUMPS EN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCDD CDUMP CDUMP CDUMPS VSS sky130_fd_pr__nfet_01v8 W=18 L=0.5 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32

CFOLDP FOLDP VSS 5f  ; wire estimate
CFOLDN FOLDN VSS 5f  ; wire estimate
COUTP OUTP VSS 5f  ; wire estimate
COUTN OUTN VSS 5f  ; wire estimate
.ends fp_ota_core
