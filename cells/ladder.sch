v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VREF}
C {devices/iopin.sym} -400 -360 0 0 {name=p9 lab=en}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=sel0}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=sel1}
C {devices/iopin.sym} -400 -510 0 0 {name=p4 lab=sel2}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=sel3}
C {devices/iopin.sym} -400 -450 0 0 {name=p6 lab=vtap}
C {devices/iopin.sym} -400 -420 0 0 {name=p7 lab=VDDL}
C {devices/iopin.sym} -400 -390 0 0 {name=p8 lab=VSS}
T {cut from VREF while en is low} -400 -840 0 0 0.2 0.2 {}
T {w/l 10/0.15, 2 fingers: about 0.5 kohm} -160 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -700 0 0 {name=Mcut L=0.15 W=10 nf=2 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} -180 -730 0 0 {name=l100 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -220 -700 0 0 {name=l101 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -180 -670 0 0 {name=l102 sig_type=std_logic lab=vref_on}
C {devices/lab_pin.sym} -180 -700 0 0 {name=l103 sig_type=std_logic lab=VDDL}
T {en inverter} -400 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -250 0 0 {name=Menp L=0.15 W=1 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} -180 -280 0 0 {name=l104 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -220 -250 0 0 {name=l105 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -180 -220 0 0 {name=l106 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -180 -250 0 0 {name=l107 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} -200 -150 0 0 {name=Menn L=0.15 W=0.5 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} -180 -180 0 0 {name=l108 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -220 -150 0 0 {name=l109 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -180 -120 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 -150 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {string from VREF, 2 uA, 24.6 mV a segment, taps 0.715 to 1.084 V} -400 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -600 0 0 {name=Rtop W=1 L=132.88 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -630 0 0 {name=l9 sig_type=std_logic lab=vref_on}
C {devices/lab_pin.sym} 0 -570 0 0 {name=l10 sig_type=std_logic lab=t[16]}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {w/l 1/132.88: holds tap 8 and the string current as the segments shrank} 60 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -450 0 0 {name=Rseg[15:0] W=1 L=38.54 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -480 0 0 {name=l12 sig_type=std_logic lab=t[16:1]}
C {devices/lab_pin.sym} 0 -420 0 0 {name=l13 sig_type=std_logic lab=t[15:0]}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {w/l 1/38.54: 24.6 mV, 100 mV at VOUT after trim at mid load} 60 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=Rbot W=1 L=1127.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l15 sig_type=std_logic lab=t[0]}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {w/l 1/1127.68: 0.715 V, tap 8 unchanged at the trim's centre} 60 -310 0 0 0.2 0.2 {}
T {select complements} 400 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=Minvp[3:0] L=0.15 W=1 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 420 -630 0 0 {name=l21 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l22 sig_type=std_logic lab=sel3,sel2,sel1,sel0}
C {devices/lab_pin.sym} 420 -570 0 0 {name=l23 sig_type=std_logic lab=selb3,selb2,selb1,selb0}
C {devices/lab_pin.sym} 420 -600 0 0 {name=l24 sig_type=std_logic lab=VDDL}
T {w/l 1/0.15: minimum inverter} 460 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -450 0 0 {name=Minvn[3:0] L=0.15 W=0.5 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 420 -480 0 0 {name=l25 sig_type=std_logic lab=selb3,selb2,selb1,selb0}
C {devices/lab_pin.sym} 380 -450 0 0 {name=l26 sig_type=std_logic lab=sel3,sel2,sel1,sel0}
C {devices/lab_pin.sym} 420 -420 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -450 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {w/l 0.5/0.15: minimum inverter} 460 -460 0 0 0.2 0.2 {}
T {tap tree, sel0 nearest the string} 800 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -600 0 0 {name=Mlown0[7:0] L=0.15 W=1 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l29 sig_type=std_logic lab=t[14],t[12],t[10],t[8],t[6],t[4],t[2],t[0]}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l30 sig_type=std_logic lab=selb0}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l31 sig_type=std_logic lab=a[7:0]}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {w/l 1/0.15: gate load only, settling} 860 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -450 0 0 {name=Mlowp0[7:0] L=0.15 W=1 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 820 -480 0 0 {name=l33 sig_type=std_logic lab=t[14],t[12],t[10],t[8],t[6],t[4],t[2],t[0]}
C {devices/lab_pin.sym} 780 -450 0 0 {name=l34 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 820 -420 0 0 {name=l35 sig_type=std_logic lab=a[7:0]}
C {devices/lab_pin.sym} 820 -450 0 0 {name=l36 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=Mhighn0[7:0] L=0.15 W=1 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l37 sig_type=std_logic lab=t[15],t[13],t[11],t[9],t[7],t[5],t[3],t[1]}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l38 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l39 sig_type=std_logic lab=a[7:0]}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=Mhighp0[7:0] L=0.15 W=1 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 820 -180 0 0 {name=l41 sig_type=std_logic lab=t[15],t[13],t[11],t[9],t[7],t[5],t[3],t[1]}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l42 sig_type=std_logic lab=selb0}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l43 sig_type=std_logic lab=a[7:0]}
C {devices/lab_pin.sym} 820 -150 0 0 {name=l44 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -600 0 0 {name=Mlown1[3:0] L=0.15 W=1 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 1320 -630 0 0 {name=l45 sig_type=std_logic lab=a[6],a[4],a[2],a[0]}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l46 sig_type=std_logic lab=selb1}
C {devices/lab_pin.sym} 1320 -570 0 0 {name=l47 sig_type=std_logic lab=b[3:0]}
C {devices/lab_pin.sym} 1320 -600 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -450 0 0 {name=Mlowp1[3:0] L=0.15 W=1 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 1320 -480 0 0 {name=l49 sig_type=std_logic lab=a[6],a[4],a[2],a[0]}
C {devices/lab_pin.sym} 1280 -450 0 0 {name=l50 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} 1320 -420 0 0 {name=l51 sig_type=std_logic lab=b[3:0]}
C {devices/lab_pin.sym} 1320 -450 0 0 {name=l52 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=Mhighn1[3:0] L=0.15 W=1 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 1320 -330 0 0 {name=l53 sig_type=std_logic lab=a[7],a[5],a[3],a[1]}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l54 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} 1320 -270 0 0 {name=l55 sig_type=std_logic lab=b[3:0]}
C {devices/lab_pin.sym} 1320 -300 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -150 0 0 {name=Mhighp1[3:0] L=0.15 W=1 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 1320 -180 0 0 {name=l57 sig_type=std_logic lab=a[7],a[5],a[3],a[1]}
C {devices/lab_pin.sym} 1280 -150 0 0 {name=l58 sig_type=std_logic lab=selb1}
C {devices/lab_pin.sym} 1320 -120 0 0 {name=l59 sig_type=std_logic lab=b[3:0]}
C {devices/lab_pin.sym} 1320 -150 0 0 {name=l60 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -600 0 0 {name=Mlown2[1:0] L=0.15 W=1 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 1820 -630 0 0 {name=l61 sig_type=std_logic lab=b[2],b[0]}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l62 sig_type=std_logic lab=selb2}
C {devices/lab_pin.sym} 1820 -570 0 0 {name=l63 sig_type=std_logic lab=c[1:0]}
C {devices/lab_pin.sym} 1820 -600 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -450 0 0 {name=Mlowp2[1:0] L=0.15 W=1 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 1820 -480 0 0 {name=l65 sig_type=std_logic lab=b[2],b[0]}
C {devices/lab_pin.sym} 1780 -450 0 0 {name=l66 sig_type=std_logic lab=sel2}
C {devices/lab_pin.sym} 1820 -420 0 0 {name=l67 sig_type=std_logic lab=c[1:0]}
C {devices/lab_pin.sym} 1820 -450 0 0 {name=l68 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=Mhighn2[1:0] L=0.15 W=1 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 1820 -330 0 0 {name=l69 sig_type=std_logic lab=b[3],b[1]}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l70 sig_type=std_logic lab=sel2}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=l71 sig_type=std_logic lab=c[1:0]}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -150 0 0 {name=Mhighp2[1:0] L=0.15 W=1 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 1820 -180 0 0 {name=l73 sig_type=std_logic lab=b[3],b[1]}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l74 sig_type=std_logic lab=selb2}
C {devices/lab_pin.sym} 1820 -120 0 0 {name=l75 sig_type=std_logic lab=c[1:0]}
C {devices/lab_pin.sym} 1820 -150 0 0 {name=l76 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -600 0 0 {name=Mlown3 L=0.15 W=1 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 2320 -630 0 0 {name=l77 sig_type=std_logic lab=c[0]}
C {devices/lab_pin.sym} 2280 -600 0 0 {name=l78 sig_type=std_logic lab=selb3}
C {devices/lab_pin.sym} 2320 -570 0 0 {name=l79 sig_type=std_logic lab=vtap}
C {devices/lab_pin.sym} 2320 -600 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -450 0 0 {name=Mlowp3 L=0.15 W=1 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 2320 -480 0 0 {name=l81 sig_type=std_logic lab=c[0]}
C {devices/lab_pin.sym} 2280 -450 0 0 {name=l82 sig_type=std_logic lab=sel3}
C {devices/lab_pin.sym} 2320 -420 0 0 {name=l83 sig_type=std_logic lab=vtap}
C {devices/lab_pin.sym} 2320 -450 0 0 {name=l84 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -300 0 0 {name=Mhighn3 L=0.15 W=1 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 2320 -330 0 0 {name=l85 sig_type=std_logic lab=c[1]}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=l86 sig_type=std_logic lab=sel3}
C {devices/lab_pin.sym} 2320 -270 0 0 {name=l87 sig_type=std_logic lab=vtap}
C {devices/lab_pin.sym} 2320 -300 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -150 0 0 {name=Mhighp3 L=0.15 W=1 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 2320 -180 0 0 {name=l89 sig_type=std_logic lab=c[1]}
C {devices/lab_pin.sym} 2280 -150 0 0 {name=l90 sig_type=std_logic lab=selb3}
C {devices/lab_pin.sym} 2320 -120 0 0 {name=l91 sig_type=std_logic lab=vtap}
C {devices/lab_pin.sym} 2320 -150 0 0 {name=l92 sig_type=std_logic lab=VDDL}
