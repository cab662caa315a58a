.subckt fp_dacres VSS VREFP VREFN L1P L1N L2P L2N

* RDAC1 PAIR
* 20 kOhm, equal to Rin. An alternating path pattern folds fs/4 quantisation noise
* into the band, so each leg is sized for 0.06% sigma (kit: 2.06%/sqrt(W L) body,
* 6.3%/sqrt(W) head), which keeps a three-sigma part inside the SNDR budget.
XR1P VREFP L1P VSS sky130_fd_pr__res_high_po w=4.4 l=269.9
XR1N VREFN L1N VSS sky130_fd_pr__res_high_po w=4.4 l=269.9

* RDAC2 PAIR
* 76.5 kOhm into INT2. Narrow to keep the end capacitance small, since the
* inner path is shaped by the first integrator and matters less.
XR2P VREFP L2P VSS sky130_fd_pr__res_high_po w=0.69 l=161.3
XR2N VREFN L2N VSS sky130_fd_pr__res_high_po w=0.69 l=161.3

.ends fp_dacres
