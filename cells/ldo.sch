v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {en inverter} 40 40 0 0 0.2 0.2 {}
T {level shifter, pull-downs win at 1.62 V gate drive} 840 40 0 0 0.2 0.2 {}
T {weak cross-coupled loads} 1640 40 0 0 0.2 0.2 {}
T {diode for the 1 uA sunk at ibias} 2440 40 0 0 0.2 0.2 {}
T {off: mirrors to VDD} 2840 40 0 0 0.2 0.2 {}
T {ibias from bias, 0.9 to 1.1 uA over corners} 40 290 0 0 0.2 0.2 {}
T {nmos mirror master} 440 290 0 0 0.2 0.2 {}
T {1 uA for the nmos cascode bias} 1240 290 0 0 0.2 0.2 {}
T {sets 0.25 V across the folding sinks} 1640 290 0 0 0.2 0.2 {}
T {replica of the nmos cascodes} 2040 290 0 0 0.2 0.2 {}
T {1 uA for the pmos cascode bias} 2440 290 0 0 0.2 0.2 {}
T {sets 0.25 V across the pmos loads} 2840 290 0 0 0.2 0.2 {}
T {replica of the pmos cascodes} 40 540 0 0 0.2 0.2 {}
T {2 uA per side} 440 540 0 0 0.2 0.2 {}
T {170 kohm merged from 13 units, gm1 about 6 uS, linear over 0.6 V} 1240 540 0 0 0.2 0.2 {}
T {own n-wells, no body effect} 1640 540 0 0 0.2 0.2 {}
T {4 uA folding sinks} 2440 540 0 0 0.2 0.2 {}
T {2 uA cascode branches} 40 790 0 0 0.2 0.2 {}
T {pmos cascodes} 840 790 0 0 0.2 0.2 {}
T {wide-swing mirror, out1 reaches VDD - 0.3 V} 1640 790 0 0 0.2 0.2 {}
T {off: pass gate to VDD} 2440 790 0 0 0.2 0.2 {}
T {over 1 mA at 0.55 V dropout, ss_cold} 2840 790 0 0 0.2 0.2 {}
T {2 pF miller, loop ugf 300 to 370 kHz} 40 1040 0 0 0.2 0.2 {}
T {250 kohm: zero near 310 kHz, damps the ring with the pump's reflected load at ss_cold} 40 1140 0 0 0.2 0.2 {}
T {16 x 25 pF decoupling} 440 1040 0 0 0.2 0.2 {}
T {about 1/200 of the pass device, long L against DIBL} 840 1040 0 0 0.2 0.2 {}
T {sink off above about 80 uA of pass current} 1640 1040 0 0 0.2 0.2 {}
T {2 uA against the replica} 2040 1040 0 0 0.2 0.2 {}
T {1 Mohm merged from 8 units, one low-gain pole in the sink path} 2440 1040 0 0 0.2 0.2 {}
T {sinks over 0.5 mA with sink_g at 1.7 V} 2840 1040 0 0 0.2 0.2 {}
T {166 units of L 4 merged above tap 0} 440 1290 0 0 0.2 0.2 {}
T {trim string, 1/364 of the divider a step} 840 1290 0 0 0.2 0.2 {}
T {167 units of L 4 merged, beta 0.5 at tap 16} 1240 1290 0 0 0.2 0.2 {}
T {trim inverters} 1640 1290 0 0 0.2 0.2 {}
T {gate tree, on-resistance only slows settling} 2440 1290 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -900 0 0 {name=p1 lab=vtap}
C {devices/iopin.sym} -400 -870 0 0 {name=p2 lab=trim0}
C {devices/iopin.sym} -400 -840 0 0 {name=p3 lab=trim1}
C {devices/iopin.sym} -400 -810 0 0 {name=p4 lab=trim2}
C {devices/iopin.sym} -400 -780 0 0 {name=p5 lab=trim3}
C {devices/iopin.sym} -400 -750 0 0 {name=p6 lab=trim4}
C {devices/iopin.sym} -400 -720 0 0 {name=p7 lab=en}
C {devices/iopin.sym} -400 -690 0 0 {name=p8 lab=ibias}
C {devices/iopin.sym} -400 -660 0 0 {name=p9 lab=vclk}
C {devices/iopin.sym} -400 -630 0 0 {name=p10 lab=sense}
C {devices/iopin.sym} -400 -600 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -400 -570 0 0 {name=p12 lab=VDDL}
C {devices/iopin.sym} -400 -540 0 0 {name=p13 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Meninv_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l14 lab=en_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l15 lab=en}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l16 lab=VDDL}
C {devices/lab_pin.sym} 20 0 0 0 {name=l17 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Meninv_n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l18 lab=en_b}
C {devices/lab_pin.sym} 380 0 0 0 {name=l19 lab=en}
C {devices/lab_pin.sym} 420 30 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=Mls_n1 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l22 lab=ls_x}
C {devices/lab_pin.sym} 780 0 0 0 {name=l23 lab=en}
C {devices/lab_pin.sym} 820 30 0 0 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=Mls_n2 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l26 lab=en_hv}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l27 lab=en_b}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=Mls_p1 W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l30 lab=ls_x}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l31 lab=en_hv}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l33 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=Mls_p2 W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l34 lab=en_hv}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l35 lab=ls_x}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l37 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 0 0 0 {name=Mbias W=2 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l38 lab=ibias}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l39 lab=ibias}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l41 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 0 0 0 {name=Moff_bias W=0.5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l42 lab=ibias}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l43 lab=en_hv}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l45 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 250 0 0 {name=Mbias_n W=2 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 280 0 0 {name=l46 lab=vbn}
C {devices/lab_pin.sym} -20 250 0 0 {name=l47 lab=ibias}
C {devices/lab_pin.sym} 20 220 0 0 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 20 250 0 0 {name=l49 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 250 0 0 {name=Mvbn W=2 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 0 {name=l50 lab=vbn}
C {devices/lab_pin.sym} 380 250 0 0 {name=l51 lab=vbn}
C {devices/lab_pin.sym} 420 280 0 0 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 420 250 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 250 0 0 {name=Moff_vbn W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 0 {name=l54 lab=vbn}
C {devices/lab_pin.sym} 780 250 0 0 {name=l55 lab=en_b}
C {devices/lab_pin.sym} 820 280 0 0 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 820 250 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 250 0 0 {name=Mbias_cn W=2 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l58 lab=vcn}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l59 lab=ibias}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l61 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1600 250 0 0 {name=Rcn W=1 L=773.84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 220 0 0 {name=l62 lab=vcn}
C {devices/lab_pin.sym} 1600 280 0 0 {name=l63 lab=cn_x}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 250 0 0 {name=Mcn W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 220 0 0 {name=l65 lab=cn_x}
C {devices/lab_pin.sym} 1980 250 0 0 {name=l66 lab=cn_x}
C {devices/lab_pin.sym} 2020 280 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 2020 250 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 250 0 0 {name=Mbias_cp W=2 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 220 0 0 {name=l69 lab=vcp}
C {devices/lab_pin.sym} 2380 250 0 0 {name=l70 lab=vbn}
C {devices/lab_pin.sym} 2420 280 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 2420 250 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2800 250 0 0 {name=Rcp W=1 L=773.84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 220 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 2800 280 0 0 {name=l74 lab=cp_x}
C {devices/lab_pin.sym} 2780 250 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 500 0 0 {name=Mcp W=2 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 0 {name=l76 lab=vcp}
C {devices/lab_pin.sym} -20 500 0 0 {name=l77 lab=vcp}
C {devices/lab_pin.sym} 20 470 0 0 {name=l78 lab=cp_x}
C {devices/lab_pin.sym} 20 500 0 0 {name=l79 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 500 0 0 {name=Mtail1 W=4 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 530 0 0 {name=l80 lab=s1}
C {devices/lab_pin.sym} 380 500 0 0 {name=l81 lab=ibias}
C {devices/lab_pin.sym} 420 470 0 0 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 420 500 0 0 {name=l83 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 500 0 0 {name=Mtail2 W=4 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 530 0 0 {name=l84 lab=s2}
C {devices/lab_pin.sym} 780 500 0 0 {name=l85 lab=ibias}
C {devices/lab_pin.sym} 820 470 0 0 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 820 500 0 0 {name=l87 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1200 500 0 0 {name=Rdeg W=1 L=534.01 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l88 lab=s1}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l89 lab=s2}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 500 0 0 {name=Min_fb W=10 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l91 lab=f1}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l92 lab=vfb}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l93 lab=s1}
C {devices/lab_pin.sym} 1620 500 0 0 {name=l94 lab=s1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 500 0 0 {name=Min_ref W=10 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l95 lab=f2}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l96 lab=vtap}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l97 lab=s2}
C {devices/lab_pin.sym} 2020 500 0 0 {name=l98 lab=s2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 500 0 0 {name=Mfold1 W=8 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 470 0 0 {name=l99 lab=f1}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l100 lab=vbn}
C {devices/lab_pin.sym} 2420 530 0 0 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 2420 500 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 500 0 0 {name=Mfold2 W=8 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2820 470 0 0 {name=l103 lab=f2}
C {devices/lab_pin.sym} 2780 500 0 0 {name=l104 lab=vbn}
C {devices/lab_pin.sym} 2820 530 0 0 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 2820 500 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 750 0 0 {name=Mcasn1 W=4 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l107 lab=o1}
C {devices/lab_pin.sym} -20 750 0 0 {name=l108 lab=vcn}
C {devices/lab_pin.sym} 20 780 0 0 {name=l109 lab=f1}
C {devices/lab_pin.sym} 20 750 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 750 0 0 {name=Mcasn2 W=4 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 720 0 0 {name=l111 lab=out1}
C {devices/lab_pin.sym} 380 750 0 0 {name=l112 lab=vcn}
C {devices/lab_pin.sym} 420 780 0 0 {name=l113 lab=f2}
C {devices/lab_pin.sym} 420 750 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 750 0 0 {name=Mcasp1 W=4 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 780 0 0 {name=l115 lab=o1}
C {devices/lab_pin.sym} 780 750 0 0 {name=l116 lab=vcp}
C {devices/lab_pin.sym} 820 720 0 0 {name=l117 lab=t1}
C {devices/lab_pin.sym} 820 750 0 0 {name=l118 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 750 0 0 {name=Mcasp2 W=4 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l119 lab=out1}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l120 lab=vcp}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l121 lab=t2}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l122 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 750 0 0 {name=Mload1 W=4 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 780 0 0 {name=l123 lab=t1}
C {devices/lab_pin.sym} 1580 750 0 0 {name=l124 lab=o1}
C {devices/lab_pin.sym} 1620 720 0 0 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 1620 750 0 0 {name=l126 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 750 0 0 {name=Mload2 W=4 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 780 0 0 {name=l127 lab=t2}
C {devices/lab_pin.sym} 1980 750 0 0 {name=l128 lab=o1}
C {devices/lab_pin.sym} 2020 720 0 0 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 2020 750 0 0 {name=l130 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 750 0 0 {name=Moff_gate W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 780 0 0 {name=l131 lab=out1}
C {devices/lab_pin.sym} 2380 750 0 0 {name=l132 lab=en_hv}
C {devices/lab_pin.sym} 2420 720 0 0 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 2420 750 0 0 {name=l134 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 750 0 0 {name=Mpass W=100 L=0.5 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2820 780 0 0 {name=l135 lab=vclk}
C {devices/lab_pin.sym} 2780 750 0 0 {name=l136 lab=out1}
C {devices/lab_pin.sym} 2820 720 0 0 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 2820 750 0 0 {name=l138 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=Cmiller W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 0 {name=l139 lab=mz}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l140 lab=vclk}
C {sky130_fd_pr/res_high_po.sym} 0 1170 0 0 {name=Rzero W=1 L=767 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1140 0 0 {name=l300 lab=out1}
C {devices/lab_pin.sym} 0 1200 0 0 {name=l301 lab=mz}
C {devices/lab_pin.sym} -20 1170 0 0 {name=l302 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1000 0 0 {name=Cdec[15:0] W=112 L=112 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 970 0 0 {name=l141 lab=vclk}
C {devices/lab_pin.sym} 400 1030 0 0 {name=l142 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1000 0 0 {name=Mreplica W=2 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l143 lab=rep}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l144 lab=out1}
C {devices/lab_pin.sym} 820 970 0 0 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l146 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1000 0 0 {name=Mrep_in W=1 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l147 lab=rep}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l148 lab=rep}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l149 lab=VSS}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1000 0 0 {name=Mrep_out W=4 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l151 lab=sink_g}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l152 lab=rep}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l153 lab=VSS}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l154 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1000 0 0 {name=Mref W=4 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1030 0 0 {name=l155 lab=sink_g}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l156 lab=ibias}
C {devices/lab_pin.sym} 2020 970 0 0 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 2020 1000 0 0 {name=l158 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 2400 1000 0 0 {name=Rsink W=0.35 L=1030.77 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 970 0 0 {name=l159 lab=sink_g}
C {devices/lab_pin.sym} 2400 1030 0 0 {name=l160 lab=VSS}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l161 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 1000 0 0 {name=Msink W=10 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2820 970 0 0 {name=l162 lab=vclk}
C {devices/lab_pin.sym} 2780 1000 0 0 {name=l163 lab=sink_g}
C {devices/lab_pin.sym} 2820 1030 0 0 {name=l164 lab=VSS}
C {devices/lab_pin.sym} 2820 1000 0 0 {name=l165 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1250 0 0 {name=Moff_sink W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1220 0 0 {name=l166 lab=sink_g}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l167 lab=en_b}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l168 lab=VSS}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l169 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 1250 0 0 {name=Rtop W=1 L=856.64 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1220 0 0 {name=l170 lab=sense}
C {devices/lab_pin.sym} 400 1280 0 0 {name=l171 lab=tap0}
C {devices/lab_pin.sym} 380 1250 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 1250 0 0 {name=Rtrim[30:0] W=1 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1220 0 0 {name=l173 lab=tap30,tap29,tap28,tap27,tap26,tap25,tap24,tap23,tap22,tap21,tap20,tap19,tap18,tap17,tap16,tap15,tap14,tap13,tap12,tap11,tap10,tap9,tap8,tap7,tap6,tap5,tap4,tap3,tap2,tap1,tap0}
C {devices/lab_pin.sym} 800 1280 0 0 {name=l174 lab=tap31,tap30,tap29,tap28,tap27,tap26,tap25,tap24,tap23,tap22,tap21,tap20,tap19,tap18,tap17,tap16,tap15,tap14,tap13,tap12,tap11,tap10,tap9,tap8,tap7,tap6,tap5,tap4,tap3,tap2,tap1}
C {devices/lab_pin.sym} 780 1250 0 0 {name=l175 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1250 0 0 {name=Rbot W=1 L=861.81 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1220 0 0 {name=l176 lab=tap31}
C {devices/lab_pin.sym} 1200 1280 0 0 {name=l177 lab=VSS}
C {devices/lab_pin.sym} 1180 1250 0 0 {name=l178 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1250 0 0 {name=Mtrim_p[4:0] W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1280 0 0 {name=l179 lab=trim4_b,trim3_b,trim2_b,trim1_b,trim0_b}
C {devices/lab_pin.sym} 1580 1250 0 0 {name=l180 lab=trim4,trim3,trim2,trim1,trim0}
C {devices/lab_pin.sym} 1620 1220 0 0 {name=l181 lab=VDDL}
C {devices/lab_pin.sym} 1620 1250 0 0 {name=l182 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1250 0 0 {name=Mtrim_n[4:0] W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1220 0 0 {name=l183 lab=trim4_b,trim3_b,trim2_b,trim1_b,trim0_b}
C {devices/lab_pin.sym} 1980 1250 0 0 {name=l184 lab=trim4,trim3,trim2,trim1,trim0}
C {devices/lab_pin.sym} 2020 1280 0 0 {name=l185 lab=VSS}
C {devices/lab_pin.sym} 2020 1250 0 0 {name=l186 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1250 0 0 {name=Mtg0_n0[15:0] W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1220 0 0 {name=l187 lab=a15,a14,a13,a12,a11,a10,a9,a8,a7,a6,a5,a4,a3,a2,a1,a0}
C {devices/lab_pin.sym} 2380 1250 0 0 {name=l188 lab=trim0_b}
C {devices/lab_pin.sym} 2420 1280 0 0 {name=l189 lab=tap30,tap28,tap26,tap24,tap22,tap20,tap18,tap16,tap14,tap12,tap10,tap8,tap6,tap4,tap2,tap0}
C {devices/lab_pin.sym} 2420 1250 0 0 {name=l190 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1250 0 0 {name=Mtg0_p0[15:0] W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1280 0 0 {name=l191 lab=a15,a14,a13,a12,a11,a10,a9,a8,a7,a6,a5,a4,a3,a2,a1,a0}
C {devices/lab_pin.sym} 2780 1250 0 0 {name=l192 lab=trim0}
C {devices/lab_pin.sym} 2820 1220 0 0 {name=l193 lab=tap30,tap28,tap26,tap24,tap22,tap20,tap18,tap16,tap14,tap12,tap10,tap8,tap6,tap4,tap2,tap0}
C {devices/lab_pin.sym} 2820 1250 0 0 {name=l194 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=Mtg0_n1[15:0] W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l195 lab=a15,a14,a13,a12,a11,a10,a9,a8,a7,a6,a5,a4,a3,a2,a1,a0}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l196 lab=trim0}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l197 lab=tap31,tap29,tap27,tap25,tap23,tap21,tap19,tap17,tap15,tap13,tap11,tap9,tap7,tap5,tap3,tap1}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l198 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=Mtg0_p1[15:0] W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l199 lab=a15,a14,a13,a12,a11,a10,a9,a8,a7,a6,a5,a4,a3,a2,a1,a0}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l200 lab=trim0_b}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l201 lab=tap31,tap29,tap27,tap25,tap23,tap21,tap19,tap17,tap15,tap13,tap11,tap9,tap7,tap5,tap3,tap1}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l202 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=Mtg1_n0[7:0] W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l203 lab=b7,b6,b5,b4,b3,b2,b1,b0}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l204 lab=trim1_b}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l205 lab=a14,a12,a10,a8,a6,a4,a2,a0}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l206 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=Mtg1_p0[7:0] W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l207 lab=b7,b6,b5,b4,b3,b2,b1,b0}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l208 lab=trim1}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l209 lab=a14,a12,a10,a8,a6,a4,a2,a0}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l210 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=Mtg1_n1[7:0] W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l211 lab=b7,b6,b5,b4,b3,b2,b1,b0}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l212 lab=trim1}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l213 lab=a15,a13,a11,a9,a7,a5,a3,a1}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l214 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1500 0 0 {name=Mtg1_p1[7:0] W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l215 lab=b7,b6,b5,b4,b3,b2,b1,b0}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l216 lab=trim1_b}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l217 lab=a15,a13,a11,a9,a7,a5,a3,a1}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l218 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1500 0 0 {name=Mtg2_n0[3:0] W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1470 0 0 {name=l219 lab=c3,c2,c1,c0}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l220 lab=trim2_b}
C {devices/lab_pin.sym} 2420 1530 0 0 {name=l221 lab=b6,b4,b2,b0}
C {devices/lab_pin.sym} 2420 1500 0 0 {name=l222 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1500 0 0 {name=Mtg2_p0[3:0] W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1530 0 0 {name=l223 lab=c3,c2,c1,c0}
C {devices/lab_pin.sym} 2780 1500 0 0 {name=l224 lab=trim2}
C {devices/lab_pin.sym} 2820 1470 0 0 {name=l225 lab=b6,b4,b2,b0}
C {devices/lab_pin.sym} 2820 1500 0 0 {name=l226 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 0 1750 0 0 {name=Mtg2_n1[3:0] W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1720 0 0 {name=l227 lab=c3,c2,c1,c0}
C {devices/lab_pin.sym} -20 1750 0 0 {name=l228 lab=trim2}
C {devices/lab_pin.sym} 20 1780 0 0 {name=l229 lab=b7,b5,b3,b1}
C {devices/lab_pin.sym} 20 1750 0 0 {name=l230 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 1750 0 0 {name=Mtg2_p1[3:0] W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1780 0 0 {name=l231 lab=c3,c2,c1,c0}
C {devices/lab_pin.sym} 380 1750 0 0 {name=l232 lab=trim2_b}
C {devices/lab_pin.sym} 420 1720 0 0 {name=l233 lab=b7,b5,b3,b1}
C {devices/lab_pin.sym} 420 1750 0 0 {name=l234 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 800 1750 0 0 {name=Mtg3_n0[1:0] W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1720 0 0 {name=l235 lab=d1,d0}
C {devices/lab_pin.sym} 780 1750 0 0 {name=l236 lab=trim3_b}
C {devices/lab_pin.sym} 820 1780 0 0 {name=l237 lab=c2,c0}
C {devices/lab_pin.sym} 820 1750 0 0 {name=l238 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1750 0 0 {name=Mtg3_p0[1:0] W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1780 0 0 {name=l239 lab=d1,d0}
C {devices/lab_pin.sym} 1180 1750 0 0 {name=l240 lab=trim3}
C {devices/lab_pin.sym} 1220 1720 0 0 {name=l241 lab=c2,c0}
C {devices/lab_pin.sym} 1220 1750 0 0 {name=l242 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1750 0 0 {name=Mtg3_n1[1:0] W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1720 0 0 {name=l243 lab=d1,d0}
C {devices/lab_pin.sym} 1580 1750 0 0 {name=l244 lab=trim3}
C {devices/lab_pin.sym} 1620 1780 0 0 {name=l245 lab=c3,c1}
C {devices/lab_pin.sym} 1620 1750 0 0 {name=l246 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1750 0 0 {name=Mtg3_p1[1:0] W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1780 0 0 {name=l247 lab=d1,d0}
C {devices/lab_pin.sym} 1980 1750 0 0 {name=l248 lab=trim3_b}
C {devices/lab_pin.sym} 2020 1720 0 0 {name=l249 lab=c3,c1}
C {devices/lab_pin.sym} 2020 1750 0 0 {name=l250 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1750 0 0 {name=Mtg4_n0 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1720 0 0 {name=l251 lab=vfb}
C {devices/lab_pin.sym} 2380 1750 0 0 {name=l252 lab=trim4_b}
C {devices/lab_pin.sym} 2420 1780 0 0 {name=l253 lab=d0}
C {devices/lab_pin.sym} 2420 1750 0 0 {name=l254 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1750 0 0 {name=Mtg4_p0 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1780 0 0 {name=l255 lab=vfb}
C {devices/lab_pin.sym} 2780 1750 0 0 {name=l256 lab=trim4}
C {devices/lab_pin.sym} 2820 1720 0 0 {name=l257 lab=d0}
C {devices/lab_pin.sym} 2820 1750 0 0 {name=l258 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=Mtg4_n1 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l259 lab=vfb}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l260 lab=trim4}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l261 lab=d1}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l262 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 2000 0 0 {name=Mtg4_p1 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2030 0 0 {name=l263 lab=vfb}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l264 lab=trim4_b}
C {devices/lab_pin.sym} 420 1970 0 0 {name=l265 lab=d1}
C {devices/lab_pin.sym} 420 2000 0 0 {name=l266 lab=VDDL}
