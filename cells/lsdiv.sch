v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {w/l 1/2459.3: 30 units of 1/80 in one device, 26 kohm each, less the switch} 60 -250 0 0 0.2 0.2 {}
T {w/l 1/7303.9: 89 units from the tap to VOUT, zero at -3.56 V} 60 -50 0 0 0.2 0.2 {}
T {1.5 uA; heads of merged units are added to L} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=Rtop W=1 L=2459.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=p1 lab=top}
C {devices/lab_pin.sym} 0 -170 0 0 {name=p2 lab=vcmp}
C {devices/lab_pin.sym} -20 -200 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=Rbot W=1 L=7303.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=p4 lab=vcmp}
C {devices/lab_pin.sym} 0 30 0 0 {name=p5 lab=VOUT}
C {devices/lab_pin.sym} -20 0 0 0 {name=p6 lab=VSS}
C {devices/iopin.sym} -200 -300 0 0 {name=p7 lab=VREF}
C {devices/iopin.sym} -200 -270 0 0 {name=p11 lab=en}
C {devices/iopin.sym} -200 -240 0 0 {name=p8 lab=VOUT}
C {devices/iopin.sym} -200 -210 0 0 {name=p9 lab=vcmp}
C {devices/iopin.sym} -200 -180 0 0 {name=p12 lab=VDDL}
C {devices/iopin.sym} -200 -150 0 0 {name=p10 lab=VSS}
T {cut from VREF while en is low, top held at VSS so that no switch sees VOUT} -600 -480 0 0 0.2 0.2 {}
T {w/l 20/0.15, 4 fingers: about 0.2 kohm, taken off Rtop} -400 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -380 0 0 {name=Mcut L=0.15 W=20 nf=4 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} -380 -410 0 0 {name=l1 lab=VREF}
C {devices/lab_pin.sym} -420 -380 0 0 {name=l2 lab=en_b}
C {devices/lab_pin.sym} -380 -350 0 0 {name=l3 lab=top}
C {devices/lab_pin.sym} -380 -380 0 0 {name=l4 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} -200 -380 0 0 {name=Mclamp L=0.15 W=1 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} -180 -410 0 0 {name=l5 lab=top}
C {devices/lab_pin.sym} -220 -380 0 0 {name=l6 lab=en_b}
C {devices/lab_pin.sym} -180 -350 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -180 -380 0 0 {name=l8 lab=VSS}
T {en inverter} -600 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -60 0 0 {name=Menp L=0.15 W=1 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} -480 -90 0 0 {name=l9 lab=VDDL}
C {devices/lab_pin.sym} -520 -60 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} -480 -30 0 0 {name=l11 lab=en_b}
C {devices/lab_pin.sym} -480 -60 0 0 {name=l12 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} -500 40 0 0 {name=Menn L=0.15 W=0.5 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} -480 10 0 0 {name=l13 lab=en_b}
C {devices/lab_pin.sym} -520 40 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} -480 70 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -480 40 0 0 {name=l16 lab=VSS}
