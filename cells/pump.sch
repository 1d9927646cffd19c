v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage 1: VSS to mid} 300 -660 0 0 0.3 0.3 {}
T {stage 2: mid to vout, in anti-phase to stage 1} 1300 -660 0 0 0.3 0.3 {}
T {mid: stage-1 output and p-well, a port for the well diodes above} 1070 440 0 0 0.2 0.2 {}
T {VDD: deep n-well tap only} -190 -630 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 200 0 1 {name=p1 lab=fa1}
C {devices/iopin.sym} -200 240 0 1 {name=p2 lab=fb1}
C {devices/iopin.sym} -200 320 0 1 {name=p3 lab=fa2}
C {devices/iopin.sym} -200 360 0 1 {name=p4 lab=fb2}
C {devices/iopin.sym} -200 -200 0 1 {name=p5 lab=ba}
C {devices/iopin.sym} -200 -100 0 1 {name=p6 lab=bb}
C {devices/iopin.sym} 2100 260 0 0 {name=p7 lab=vout}
C {devices/iopin.sym} 1050 460 1 0 {name=p8 lab=mid}
C {devices/iopin.sym} -200 -640 0 1 {name=p9 lab=VDD}
C {devices/iopin.sym} -200 -480 0 1 {name=p10 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 130 0 0 {name=C1[3:0] model=cap_mim_m3_1 W=30 L=83 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 130 0 0 {name=C2[3:0] model=cap_mim_m3_1 W=30 L=83 MF=1 spiceprefix=X}
T {flying 4 x 30/83 um, 20 pF:
N/(2fC) of 5 kohm, units
30 um wide for capm.6} -190 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 150 0 1 {name=M1 L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 150 0 0 {name=M2 L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {W/L 60/0.5: 110 ohm at
VGS 1.35 V, ss_cold} 430 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 -150 0 1 {name=M3 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 -150 0 0 {name=M4 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {W/L 40/0.5: gate swung by VDD,
270 ohm at worst with body effect} 740 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -250 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -250 0 0 {name=C4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {boost 22/22 um, 1 pF:
gate swing 94% of VDD} 30 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 -400 0 1 {name=M5 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 -400 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {restore W/L 2/0.5: only
tops up the gate charge} 640 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 130 0 0 {name=C5[3:0] model=cap_mim_m3_1 W=30 L=83 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 130 0 0 {name=C6[3:0] model=cap_mim_m3_1 W=30 L=83 MF=1 spiceprefix=X}
T {flying: as stage 1} 1100 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1420 150 0 1 {name=M7 L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1780 150 0 0 {name=M8 L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {W/L 60/0.5: as stage 1} 1530 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1420 -150 0 1 {name=M9 L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1780 -150 0 0 {name=M10 L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {W/L 60/0.5: 225 ohm at code 0,
ss_cold and VDD 3.0 V with
the smaller swing} 1840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 -250 2 0 {name=C7 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 -250 2 0 {name=C8 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
T {boost 11/11 um, driven from the
stage-1 boost gates rather than ba
and bb, so the plates see only |mid|;
the small size sets a swing of 0.64
to 0.72 VDD, which keeps the gates
within 5.3 V of their n-well at VSS} 1990 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1520 -400 0 1 {name=M11 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 -400 0 0 {name=M12 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {restore W/L 2/0.5: only
tops up the gate charge} 1740 -440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -150 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 -150 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 -400 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 -400 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 150 0 0 {name=l5 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 700 150 0 1 {name=l6 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1400 -150 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 -150 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1500 -400 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 -400 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 150 0 0 {name=l11 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1800 150 0 1 {name=l12 sig_type=std_logic lab=vout}
C {devices/lab_wire.sym} 150 0 0 0 {name=l20 sig_type=std_logic lab=ta1}
C {devices/lab_wire.sym} 850 0 0 0 {name=l21 sig_type=std_logic lab=tb1}
C {devices/lab_wire.sym} 200 -320 0 0 {name=l22 sig_type=std_logic lab=ga1}
C {devices/lab_wire.sym} 800 -320 0 0 {name=l23 sig_type=std_logic lab=gb1}
C {devices/lab_wire.sym} 1250 0 0 0 {name=l24 sig_type=std_logic lab=ta2}
C {devices/lab_wire.sym} 1950 0 0 0 {name=l25 sig_type=std_logic lab=tb2}
C {devices/lab_wire.sym} 1250 -200 0 0 {name=l26 sig_type=std_logic lab=ga2}
C {devices/lab_wire.sym} 1950 -200 0 0 {name=l27 sig_type=std_logic lab=gb2}
N -200 -480 300 -480 {lab=VSS}
N 300 -480 400 -480 {lab=VSS}
N 400 -480 600 -480 {lab=VSS}
N 600 -480 700 -480 {lab=VSS}
N 300 -480 300 -180 {lab=VSS}
N 400 -480 400 -430 {lab=VSS}
N 600 -480 600 -430 {lab=VSS}
N 700 -480 700 -180 {lab=VSS}
N 400 -370 400 -320 {lab=ga1}
N 400 -320 400 -280 {lab=ga1}
N 400 -280 400 -150 {lab=ga1}
N 340 -150 400 -150 {lab=ga1}
N 200 -280 200 -320 {lab=ga1}
N 200 -320 400 -320 {lab=ga1}
N 200 -320 200 -560 {lab=ga1}
N 200 -560 1950 -560 {lab=ga1}
N 1950 -560 1950 -280 {lab=ga1}
N 560 -400 540 -400 {lab=ga1}
N 540 -400 540 -280 {lab=ga1}
N 540 -280 400 -280 {lab=ga1}
N 600 -370 600 -320 {lab=gb1}
N 600 -320 600 -300 {lab=gb1}
N 600 -300 600 -150 {lab=gb1}
N 600 -150 660 -150 {lab=gb1}
N 800 -280 800 -320 {lab=gb1}
N 800 -320 600 -320 {lab=gb1}
N 800 -320 800 -580 {lab=gb1}
N 800 -580 1250 -580 {lab=gb1}
N 1250 -580 1250 -280 {lab=gb1}
N 440 -400 460 -400 {lab=gb1}
N 460 -400 460 -300 {lab=gb1}
N 460 -300 600 -300 {lab=gb1}
N 200 -220 200 -200 {lab=ba}
N 200 -200 -200 -200 {lab=ba}
N 800 -220 800 -100 {lab=bb}
N 800 -100 -200 -100 {lab=bb}
N 300 -120 300 0 {lab=ta1}
N 300 0 300 40 {lab=ta1}
N 300 40 300 120 {lab=ta1}
N 150 100 150 0 {lab=ta1}
N 150 0 300 0 {lab=ta1}
N 660 150 640 150 {lab=ta1}
N 640 150 640 40 {lab=ta1}
N 640 40 300 40 {lab=ta1}
N 700 -120 700 0 {lab=tb1}
N 700 0 700 60 {lab=tb1}
N 700 60 700 120 {lab=tb1}
N 850 100 850 0 {lab=tb1}
N 850 0 700 0 {lab=tb1}
N 340 150 360 150 {lab=tb1}
N 360 150 360 60 {lab=tb1}
N 360 60 700 60 {lab=tb1}
N 150 160 150 200 {lab=fa1}
N 150 200 -200 200 {lab=fa1}
N 850 160 850 240 {lab=fb1}
N 850 240 -200 240 {lab=fb1}
N 300 180 300 260 {lab=mid}
N 700 180 700 260 {lab=mid}
N 300 260 700 260 {lab=mid}
N 700 260 1050 260 {lab=mid}
N 1050 260 1050 -480 {lab=mid}
N 1050 260 1050 460 {lab=mid}
N 1050 -480 1400 -480 {lab=mid}
N 1400 -480 1500 -480 {lab=mid}
N 1500 -480 1700 -480 {lab=mid}
N 1700 -480 1800 -480 {lab=mid}
N 1400 -480 1400 -180 {lab=mid}
N 1500 -480 1500 -430 {lab=mid}
N 1700 -480 1700 -430 {lab=mid}
N 1800 -480 1800 -180 {lab=mid}
N 1500 -370 1500 -280 {lab=ga2}
N 1500 -280 1500 -200 {lab=ga2}
N 1500 -200 1500 -150 {lab=ga2}
N 1440 -150 1500 -150 {lab=ga2}
N 1250 -220 1250 -200 {lab=ga2}
N 1250 -200 1500 -200 {lab=ga2}
N 1660 -400 1640 -400 {lab=ga2}
N 1640 -400 1640 -280 {lab=ga2}
N 1640 -280 1500 -280 {lab=ga2}
N 1700 -370 1700 -300 {lab=gb2}
N 1700 -300 1700 -200 {lab=gb2}
N 1700 -200 1700 -150 {lab=gb2}
N 1700 -150 1760 -150 {lab=gb2}
N 1950 -220 1950 -200 {lab=gb2}
N 1950 -200 1700 -200 {lab=gb2}
N 1540 -400 1560 -400 {lab=gb2}
N 1560 -400 1560 -300 {lab=gb2}
N 1560 -300 1700 -300 {lab=gb2}
N 1400 -120 1400 0 {lab=ta2}
N 1400 0 1400 40 {lab=ta2}
N 1400 40 1400 120 {lab=ta2}
N 1250 100 1250 0 {lab=ta2}
N 1250 0 1400 0 {lab=ta2}
N 1760 150 1740 150 {lab=ta2}
N 1740 150 1740 40 {lab=ta2}
N 1740 40 1400 40 {lab=ta2}
N 1800 -120 1800 0 {lab=tb2}
N 1800 0 1800 60 {lab=tb2}
N 1800 60 1800 120 {lab=tb2}
N 1950 100 1950 0 {lab=tb2}
N 1950 0 1800 0 {lab=tb2}
N 1440 150 1460 150 {lab=tb2}
N 1460 150 1460 60 {lab=tb2}
N 1460 60 1800 60 {lab=tb2}
N 1250 160 1250 320 {lab=fa2}
N 1250 320 -200 320 {lab=fa2}
N 1950 160 1950 360 {lab=fb2}
N 1950 360 -200 360 {lab=fb2}
N 1400 180 1400 260 {lab=vout}
N 1800 180 1800 260 {lab=vout}
N 1400 260 1800 260 {lab=vout}
N 1800 260 2100 260 {lab=vout}
