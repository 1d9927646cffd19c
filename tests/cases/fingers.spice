* three fingers of one pfet, sharing the middle diffusions, and a lone nfet
.subckt drv in out vdd vss
X0 out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.5
X1 vdd in out vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0 pd=0 as=1.45 ps=10.29 w=10 l=0.5
X2 out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.29 as=0
+ ps=0 w=10 l=0.5
X3 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X4 out vdd sky130_fd_pr__cap_mim_m3_1 l=11 w=11
C0 out vss 1.5f
.ends drv
