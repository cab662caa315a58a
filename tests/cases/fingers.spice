* cell, extracted by Magic
.subckt cell A B G VDD VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=0.25
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=1.16 ps=8.29 w=8 l=0.25
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=0.29 ps=2.58 w=8 l=0.25
X3 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.25
X4 A G B VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.15
X5 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.25
X6 A VDD B VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.25
X7 A G B VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.25
X8 A G B VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.25
X9 A G VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.25
X10 VDD G A VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.58 w=1 l=0.25
Cw0 A B 1.5e-15
Cw1 A VSS 2.25e-15
Cw2 G VDD 3e-16
.ends cell
