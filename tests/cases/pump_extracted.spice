* flying and boost capacitors of an extracted pump, 20 um units
.subckt pump fa1 fb1 fa2 fb2 ba bb vout mid VDD VSS
X0 ta1 fa1 sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X1 ta1 fa1 sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X2 ta1 fa1 sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X3 ta1 fa1 sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X4 tb1 fb1 sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X5 tb1 fb1 sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X6 tb1 fb1 sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X7 tb1 fb1 sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X8 ta2 fa2 sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X9 ta2 fa2 sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X10 ta2 fa2 sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X11 ta2 fa2 sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X12 tb2 fb2 sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X13 tb2 fb2 sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X14 tb2 fb2 sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X15 tb2 fb2 sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X16 ga1 ba sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X17 gb1 bb sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X18 ga2 gb1 sky130_fd_pr__cap_mim_m3_1
+ l=11 w=11
.ends
