.subckt fp_input VDD VSS EN TEST VCM INP INN VGP VGN

* INPUT RESISTORS
* Rin = Rdac1 = 20 kOhm sets full scale to the reference difference (0.6 V).
XRP INP MIDP VSS sky130_fd_pr__res_high_po w=4.4 l=269.9
XRN INN MIDN VSS sky130_fd_pr__res_high_po w=4.4 l=269.9

* DUMMY GATES
* Always on. Same devices as the Rdac1 steering gates of fp_fbswitch, so the input
* and feedback paths carry the same gate resistance.
XNDP MIDP VDD VGP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPDP MIDP VSS VGP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDN MIDN VDD VGN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPDN MIDN VSS VGN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TEST GATES
* At most 100 Ohm at every corner passing 0.6 V, so a source left on the pins through
* 10 kOhm moves the count by well under one bit.
XNTP INP TON VCM VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=8.7 as=8.7 pd=34 ps=34
XPTP INP TOFF VCM VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=8.7 as=8.7 pd=34 ps=34
XNTN INN TON VCM VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=8.7 as=8.7 pd=34 ps=34
XPTN INN TOFF VCM VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=8.7 as=8.7 pd=34 ps=34

* TEST ENABLE
* NAND of TEST and EN, then an inverter. L = 0.25 um for low power-down leakage.
XPA TOFF TEST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB TOFF EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA TOFF TEST NS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB NS EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPI TON TOFF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI TON TOFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends fp_input
