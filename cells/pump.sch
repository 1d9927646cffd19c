v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=fa1}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=fb1}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=fa2}
C {devices/iopin.sym} -400 -510 0 0 {name=p4 lab=fb2}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=ba}
C {devices/iopin.sym} -400 -450 0 0 {name=p6 lab=bb}
C {devices/iopin.sym} -400 -420 0 0 {name=p7 lab=vout}
C {devices/iopin.sym} -400 -330 0 0 {name=p10 lab=mid}
C {devices/iopin.sym} -400 -390 0 0 {name=p8 lab=VDD}
T {mid: stage-1 output and p-well, a port for the well diodes above} -380 -300 0 0 0.2 0.2 {}
T {VDD: deep n-well tap only} -380 -280 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -360 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1[3:0] model=cap_mim_m3_1 W=30 L=83 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l10 lab=ta1}
C {devices/lab_pin.sym} 0 30 0 0 {name=l11 lab=fa1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 0 0 0 {name=C2[3:0] model=cap_mim_m3_1 W=30 L=83 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 -30 0 0 {name=l12 lab=tb1}
C {devices/lab_pin.sym} 150 30 0 0 {name=l13 lab=fb1}
T {flying 4 x 30/83 um, 20 pF: N/(2fC) of 5 kohm, units 30 um wide for capm.6} 0 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=M1 L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l14 lab=ta1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l15 lab=tb1}
C {devices/lab_pin.sym} 420 30 0 0 {name=l16 lab=mid}
C {devices/lab_pin.sym} 420 0 0 0 {name=l17 lab=mid}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M2 L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l18 lab=tb1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l19 lab=ta1}
C {devices/lab_pin.sym} 620 30 0 0 {name=l20 lab=mid}
C {devices/lab_pin.sym} 620 0 0 0 {name=l21 lab=mid}
T {W/L 60/0.5: 110 ohm at VGS 1.35 V, ss_cold} 400 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 200 0 0 {name=M3 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 380 200 0 0 {name=l23 lab=ga1}
C {devices/lab_pin.sym} 420 230 0 0 {name=l24 lab=ta1}
C {devices/lab_pin.sym} 420 200 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 200 0 0 {name=M4 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 580 200 0 0 {name=l27 lab=gb1}
C {devices/lab_pin.sym} 620 230 0 0 {name=l28 lab=tb1}
C {devices/lab_pin.sym} 620 200 0 0 {name=l29 lab=VSS}
T {W/L 40/0.5: gate swung by VDD, 270 ohm at worst with body effect} 400 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 0 {name=l30 lab=ga1}
C {devices/lab_pin.sym} 800 230 0 0 {name=l31 lab=ba}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 200 0 0 {name=C4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 950 170 0 0 {name=l32 lab=gb1}
C {devices/lab_pin.sym} 950 230 0 0 {name=l33 lab=bb}
T {boost 22/22 um, 1 pF: gate swing 94% of VDD} 800 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 400 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 780 400 0 0 {name=l35 lab=gb1}
C {devices/lab_pin.sym} 820 430 0 0 {name=l36 lab=ga1}
C {devices/lab_pin.sym} 820 400 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 400 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 980 400 0 0 {name=l39 lab=ga1}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l40 lab=gb1}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l41 lab=VSS}
T {restore W/L 2/0.5: only tops up the gate charge} 800 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C5[3:0] model=cap_mim_m3_1 W=30 L=83 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l44 lab=ta2}
C {devices/lab_pin.sym} 0 630 0 0 {name=l45 lab=fa2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 600 0 0 {name=C6[3:0] model=cap_mim_m3_1 W=30 L=83 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 570 0 0 {name=l46 lab=tb2}
C {devices/lab_pin.sym} 150 630 0 0 {name=l47 lab=fb2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 600 0 0 {name=M7 L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l48 lab=ta2}
C {devices/lab_pin.sym} 380 600 0 0 {name=l49 lab=tb2}
C {devices/lab_pin.sym} 420 630 0 0 {name=l50 lab=vout}
C {devices/lab_pin.sym} 420 600 0 0 {name=l51 lab=vout}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 600 0 0 {name=M8 L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l52 lab=tb2}
C {devices/lab_pin.sym} 580 600 0 0 {name=l53 lab=ta2}
C {devices/lab_pin.sym} 620 630 0 0 {name=l54 lab=vout}
C {devices/lab_pin.sym} 620 600 0 0 {name=l55 lab=vout}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 800 0 0 {name=M9 L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l56 lab=mid}
C {devices/lab_pin.sym} 380 800 0 0 {name=l57 lab=ga2}
C {devices/lab_pin.sym} 420 830 0 0 {name=l58 lab=ta2}
C {devices/lab_pin.sym} 420 800 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 800 0 0 {name=M10 L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l60 lab=mid}
C {devices/lab_pin.sym} 580 800 0 0 {name=l61 lab=gb2}
C {devices/lab_pin.sym} 620 830 0 0 {name=l62 lab=tb2}
C {devices/lab_pin.sym} 620 800 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 800 0 0 {name=C7 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 0 {name=l64 lab=ga2}
C {devices/lab_pin.sym} 800 830 0 0 {name=l65 lab=gb1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 800 0 0 {name=C8 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 950 770 0 0 {name=l66 lab=gb2}
C {devices/lab_pin.sym} 950 830 0 0 {name=l67 lab=ga1}
T {boost 11/11 um, driven from the stage-1 boost gates rather than ba and bb, so the plates see only |mid|} 800 710 0 0 0.2 0.2 {}
T {the small size sets a swing of 0.64 to 0.72 VDD, which keeps the gates within 5.3 V of their n-well at VSS} 800 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1000 0 0 {name=M11 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l68 lab=mid}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l69 lab=gb2}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l70 lab=ga2}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1000 0 0 {name=M12 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l72 lab=mid}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l73 lab=ga2}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l74 lab=gb2}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l75 lab=VSS}
T {stage 2: as stage 1, input mid, in anti-phase} 0 490 0 0 0.2 0.2 {}
T {W/L 60/0.5: 225 ohm at code 0, ss_cold and VDD 3.0 V with the smaller swing} 400 710 0 0 0.2 0.2 {}
