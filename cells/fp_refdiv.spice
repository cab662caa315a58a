.subckt fp_refdiv VDD VSS EN VREFP VREFN VCM

* DIVIDER
* 2 x 10 kOhm takes 30 uA from the reference pair and none from VDD.
XRP VREFP TOP VSS sky130_fd_pr__res_high_po w=1.41 l=42.4
XRN BOT VREFN VSS sky130_fd_pr__res_high_po w=1.41 l=42.4

* GATES AT THE MIDPOINT
* They pass about 0.6 V only, and open the divider while EN is low.
XNT TOP ENH VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPT TOP ENL VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB BOT ENH VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB BOT ENL VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ENABLE BUFFER
* L = 0.25 um keeps the power-down leakage of the off devices low.
XP1 ENL EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 ENL EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58
XP2 ENH ENL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 ENH ENL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58

* DECOUPLING
* 2 pF holds VCM while parked legs change over at the window edges.
XC1 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31

.ends fp_refdiv
