v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {w/l 1/80: 26 kohm units, 1.5 uA over 119 units; 30 from VREF to the tap} 60 -250 0 0 0.2 0.2 {}
T {89 units from the tap to VOUT, zero at -3.56 V} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=Rtop[29:0] W=1 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=p1 lab=VREF,upper[28:0]}
C {devices/lab_pin.sym} 0 -170 0 0 {name=p2 lab=upper[28:0],vcmp}
C {devices/lab_pin.sym} -20 -200 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=Rbot[88:0] W=1 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=p4 lab=vcmp,lower[87:0]}
C {devices/lab_pin.sym} 0 30 0 0 {name=p5 lab=lower[87:0],VOUT}
C {devices/lab_pin.sym} -20 0 0 0 {name=p6 lab=VSS}
C {devices/iopin.sym} -200 -300 0 0 {name=p7 lab=VREF}
C {devices/iopin.sym} -200 -270 0 0 {name=p8 lab=VOUT}
C {devices/iopin.sym} -200 -240 0 0 {name=p9 lab=vcmp}
C {devices/iopin.sym} -200 -210 0 0 {name=p10 lab=VSS}
