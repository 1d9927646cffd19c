v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -900 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -600 -870 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -600 -840 0 0 {name=p3 lab=strobe}
C {devices/iopin.sym} -600 -810 0 0 {name=p4 lab=en}
C {devices/iopin.sym} -600 -780 0 0 {name=p5 lab=ibias}
C {devices/iopin.sym} -600 -750 0 0 {name=p6 lab=out}
C {devices/iopin.sym} -600 -720 0 0 {name=p7 lab=VDDL}
C {devices/iopin.sym} -600 -690 0 0 {name=p8 lab=VSS}
T {preamplifier, first stage} 0 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -900 0 0 {name=Mdiode L=2 W=2 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 20 -930 0 0 {name=l9 sig_type=std_logic lab=tail_top}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -870 0 0 {name=l11 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -900 0 0 {name=l12 sig_type=std_logic lab=VDDL}
T {w/l 2/2: 1 uA from bias, source on tail_top so the mirrors see the switch drop too} 60 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -780 0 0 {name=Mtail[9:0] L=2 W=2 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 20 -810 0 0 {name=l13 sig_type=std_logic lab=tail_top}
C {devices/lab_pin.sym} -20 -780 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -750 0 0 {name=l15 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 20 -780 0 0 {name=l16 sig_type=std_logic lab=VDDL}
T {w/l 2/2 x10: 10 uA tail} 60 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -660 0 0 {name=Menable L=0.5 W=8 nf=2 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 20 -690 0 0 {name=l17 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -20 -660 0 0 {name=l18 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l19 sig_type=std_logic lab=tail_top}
C {devices/lab_pin.sym} 20 -660 0 0 {name=l20 sig_type=std_logic lab=VDDL}
T {w/l 8/0.5, 2 fingers: cuts every leg, L = 0.5 to keep leakage low at ff_hot} 60 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -900 0 0 {name=Minp L=1 W=100 nf=10 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 420 -930 0 0 {name=l21 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l22 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 420 -870 0 0 {name=l23 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 420 -900 0 0 {name=l24 sig_type=std_logic lab=cs}
T {w/l 100/1, 10 fingers: 100 um2 for 0.8 mV sigma, weak inversion, well at source} 460 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -780 0 0 {name=Minn L=1 W=100 nf=10 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 420 -810 0 0 {name=l25 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 380 -780 0 0 {name=l26 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 420 -750 0 0 {name=l27 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 420 -780 0 0 {name=l28 sig_type=std_logic lab=cs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -900 0 0 {name=Mcas[1:0] L=0.5 W=20 nf=4 mult=1 spiceprefix=X model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 620 -930 0 0 {name=l29 sig_type=std_logic lab=ap,an}
C {devices/lab_pin.sym} 580 -900 0 0 {name=l30 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 620 -870 0 0 {name=l31 sig_type=std_logic lab=dp,dn}
C {devices/lab_pin.sym} 620 -900 0 0 {name=l32 sig_type=std_logic lab=ap,an}
T {w/l 20/0.5 lvt, 4 fingers: keeps the pair drains still while the second stage kicks dp, dn} 660 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -720 0 0 {name=Mbias[1:0] L=2 W=2 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 620 -750 0 0 {name=l33 sig_type=std_logic lab=tail_top}
C {devices/lab_pin.sym} 580 -720 0 0 {name=l34 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 620 -690 0 0 {name=l35 sig_type=std_logic lab=vcas,vcas}
C {devices/lab_pin.sym} 620 -720 0 0 {name=l36 sig_type=std_logic lab=VDDL}
T {w/l 2/2 x2: 2 uA for the cascode gate} 660 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -600 0 0 {name=Rcas[1:0] W=1 L=230 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -630 0 0 {name=l37 sig_type=std_logic lab=vcas,cas_mid}
C {devices/lab_pin.sym} 600 -570 0 0 {name=l38 sig_type=std_logic lab=cas_mid,VSS}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {w/l 1/230 x2: 0.3 V, tracks the loads} 660 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -480 0 0 {name=Ccas model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -510 0 0 {name=l40 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 600 -450 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {10x10 um: holds vcas still} 660 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -360 0 0 {name=Cload[1:0] model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -390 0 0 {name=l42 sig_type=std_logic lab=dp,dn}
C {devices/lab_pin.sym} 400 -330 0 0 {name=l43 sig_type=std_logic lab=VSS,VSS}
T {22x22 um: soaks up the latch kick, 75 ns with the loads} 460 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -600 0 0 {name=Rloadp W=1 L=220 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -630 0 0 {name=l44 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 400 -570 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {w/l 1/220: 72 kohm, 0.33 to 0.39 V, stage gain 4.8 (ff_hot) to 8.2 (ss_cold)} 460 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -480 0 0 {name=Rloadn W=1 L=220 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -510 0 0 {name=l47 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 400 -450 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -480 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {preamplifier, second stage} 1000 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -900 0 0 {name=Mtail2[5:0] L=2 W=2 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 1020 -930 0 0 {name=l122 sig_type=std_logic lab=tail_top}
C {devices/lab_pin.sym} 980 -900 0 0 {name=l123 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1020 -870 0 0 {name=l124 sig_type=std_logic lab=cs2}
C {devices/lab_pin.sym} 1020 -900 0 0 {name=l125 sig_type=std_logic lab=VDDL}
T {w/l 2/2 x6: 6 uA tail} 1060 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -780 0 0 {name=M2p L=1 W=40 nf=4 mult=1 spiceprefix=X model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 1020 -810 0 0 {name=l126 sig_type=std_logic lab=cs2}
C {devices/lab_pin.sym} 980 -780 0 0 {name=l127 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1020 -750 0 0 {name=l128 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1020 -780 0 0 {name=l129 sig_type=std_logic lab=VDDL}
T {w/l 40/1 lvt, 4 fingers: lvt for headroom over 0.3 V inputs, well at VDDL lifts cs2 at ff_hot} 1060 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -660 0 0 {name=M2n L=1 W=40 nf=4 mult=1 spiceprefix=X model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 1020 -690 0 0 {name=l130 sig_type=std_logic lab=cs2}
C {devices/lab_pin.sym} 980 -660 0 0 {name=l131 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1020 -630 0 0 {name=l132 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 1020 -660 0 0 {name=l133 sig_type=std_logic lab=VDDL}
T {2.4 mV sigma, 0.5 mV at the input} 1060 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -540 0 0 {name=R2p W=1 L=400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -570 0 0 {name=l134 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1000 -510 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 -540 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {w/l 1/400: 130 kohm, latch inputs at 0.36 to 0.42 V, stage gain 4.8 (ff_hot) to 7.3 (ss_cold)} 1060 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -420 0 0 {name=R2n W=1 L=400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -450 0 0 {name=l137 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 1000 -390 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 -420 0 0 {name=l139 sig_type=std_logic lab=VSS}
T {latch clock, reset while clkb high} 800 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -900 0 0 {name=Mnandp[1:0] L=0.5 W=1 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 820 -930 0 0 {name=l50 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 780 -900 0 0 {name=l51 sig_type=std_logic lab=strobe,en}
C {devices/lab_pin.sym} 820 -870 0 0 {name=l52 sig_type=std_logic lab=clkb,clkb}
C {devices/lab_pin.sym} 820 -900 0 0 {name=l53 sig_type=std_logic lab=VDDL}
T {w/l 1/0.5: L = 0.5 on every static gate, because L = 0.15 leaks 0.2 uA/um at ff_hot} 860 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -780 0 0 {name=Mnandn1 L=0.5 W=1 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 820 -810 0 0 {name=l54 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 780 -780 0 0 {name=l55 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 820 -750 0 0 {name=l56 sig_type=std_logic lab=nand_mid}
C {devices/lab_pin.sym} 820 -780 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {w/l 1/0.5} 860 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -660 0 0 {name=Mnandn2 L=0.5 W=1 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 820 -690 0 0 {name=l58 sig_type=std_logic lab=nand_mid}
C {devices/lab_pin.sym} 780 -660 0 0 {name=l59 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -660 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -500 0 0 {name=Menbp L=0.5 W=1 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 820 -530 0 0 {name=l62 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l63 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 820 -470 0 0 {name=l64 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 820 -500 0 0 {name=l65 sig_type=std_logic lab=VDDL}
T {w/l 1/0.5, 0.5/0.5} 860 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -380 0 0 {name=Menbn L=0.5 W=0.5 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 820 -410 0 0 {name=l66 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 780 -380 0 0 {name=l67 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 820 -350 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -380 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {strongarm latch, pmos input} 1200 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -900 0 0 {name=Mlatch_tail L=0.3 W=8 nf=2 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 1220 -930 0 0 {name=l70 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 1180 -900 0 0 {name=l71 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1220 -870 0 0 {name=l72 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1220 -900 0 0 {name=l73 sig_type=std_logic lab=VDDL}
T {w/l 8/0.3, 2 fingers: fast decision, L = 0.3 to limit leakage while off} 1260 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -780 0 0 {name=Mlatch_in[1:0] L=0.5 W=4 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 1220 -810 0 0 {name=l74 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1180 -780 0 0 {name=l75 sig_type=std_logic lab=lp,ln}
C {devices/lab_pin.sym} 1220 -750 0 0 {name=l76 sig_type=std_logic lab=xp,xn}
C {devices/lab_pin.sym} 1220 -780 0 0 {name=l77 sig_type=std_logic lab=VDDL}
T {w/l 4/0.5: small, because its gate charge kicks lp and ln at reset; 5.8 mV sigma before the gain of 23 to 60} 1260 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -660 0 0 {name=Mlatch_p[1:0] L=0.5 W=4 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 1220 -690 0 0 {name=l78 sig_type=std_logic lab=xp,xn}
C {devices/lab_pin.sym} 1180 -660 0 0 {name=l79 sig_type=std_logic lab=sn,sp}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l80 sig_type=std_logic lab=sp,sn}
C {devices/lab_pin.sym} 1220 -660 0 0 {name=l81 sig_type=std_logic lab=VDDL}
T {w/l 4/0.5: matched, not minimum} 1260 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -540 0 0 {name=Mlatch_n[1:0] L=0.5 W=2 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l82 sig_type=std_logic lab=sp,sn}
C {devices/lab_pin.sym} 1180 -540 0 0 {name=l83 sig_type=std_logic lab=sn,sp}
C {devices/lab_pin.sym} 1220 -510 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -540 0 0 {name=l85 sig_type=std_logic lab=VSS}
T {w/l 2/0.5} 1260 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -420 0 0 {name=Mreset[3:0] L=0.15 W=0.5 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 1220 -450 0 0 {name=l86 sig_type=std_logic lab=sp,sn,xp,xn}
C {devices/lab_pin.sym} 1180 -420 0 0 {name=l87 sig_type=std_logic lab=clkb,clkb,clkb,clkb}
C {devices/lab_pin.sym} 1220 -390 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -420 0 0 {name=l89 sig_type=std_logic lab=VSS}
T {w/l 0.5/0.15: reset to VSS} 1260 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -900 0 0 {name=Msbufp[1:0] L=0.5 W=1 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 1420 -930 0 0 {name=l90 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 1380 -900 0 0 {name=l91 sig_type=std_logic lab=sp,sn}
C {devices/lab_pin.sym} 1420 -870 0 0 {name=l92 sig_type=std_logic lab=set_b,reset_b}
C {devices/lab_pin.sym} 1420 -900 0 0 {name=l93 sig_type=std_logic lab=VDDL}
T {w/l 1/0.5, 0.5/0.5: keeps the sr latch off the decision nodes} 1460 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -780 0 0 {name=Msbufn[1:0] L=0.5 W=0.5 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 1420 -810 0 0 {name=l94 sig_type=std_logic lab=set_b,reset_b}
C {devices/lab_pin.sym} 1380 -780 0 0 {name=l95 sig_type=std_logic lab=sp,sn}
C {devices/lab_pin.sym} 1420 -750 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -780 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {nand sr latch holds the decision} 1600 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -900 0 0 {name=Msr_p1[1:0] L=0.5 W=1 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 1620 -930 0 0 {name=l98 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 1580 -900 0 0 {name=l99 sig_type=std_logic lab=set_b,reset_b}
C {devices/lab_pin.sym} 1620 -870 0 0 {name=l100 sig_type=std_logic lab=q,qb}
C {devices/lab_pin.sym} 1620 -900 0 0 {name=l101 sig_type=std_logic lab=VDDL}
T {w/l 1/0.5} 1660 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -780 0 0 {name=Msr_p2[1:0] L=0.5 W=1 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 1620 -810 0 0 {name=l102 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 1580 -780 0 0 {name=l103 sig_type=std_logic lab=qb,q}
C {devices/lab_pin.sym} 1620 -750 0 0 {name=l104 sig_type=std_logic lab=q,qb}
C {devices/lab_pin.sym} 1620 -780 0 0 {name=l105 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -660 0 0 {name=Msr_n1[1:0] L=0.5 W=1 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 1620 -690 0 0 {name=l106 sig_type=std_logic lab=q,qb}
C {devices/lab_pin.sym} 1580 -660 0 0 {name=l107 sig_type=std_logic lab=set_b,reset_b}
C {devices/lab_pin.sym} 1620 -630 0 0 {name=l108 sig_type=std_logic lab=mq,mqb}
C {devices/lab_pin.sym} 1620 -660 0 0 {name=l109 sig_type=std_logic lab=VSS}
T {w/l 1/0.5} 1660 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -540 0 0 {name=Msr_n2[1:0] L=0.5 W=1 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 1620 -570 0 0 {name=l110 sig_type=std_logic lab=mq,mqb}
C {devices/lab_pin.sym} 1580 -540 0 0 {name=l111 sig_type=std_logic lab=qb,q}
C {devices/lab_pin.sym} 1620 -510 0 0 {name=l112 sig_type=std_logic lab=mq_en,mqb_en}
C {devices/lab_pin.sym} 1620 -540 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -380 0 0 {name=Mbuf1p L=0.5 W=2 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 1620 -410 0 0 {name=l114 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 1580 -380 0 0 {name=l115 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1620 -350 0 0 {name=l116 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1620 -380 0 0 {name=l117 sig_type=std_logic lab=VDDL}
T {w/l 2/0.5, 1/0.5: drives the logic} 1660 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -260 0 0 {name=Mbuf1n L=0.5 W=1 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 1620 -290 0 0 {name=l118 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1580 -260 0 0 {name=l119 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -260 0 0 {name=l121 sig_type=std_logic lab=VSS}
T {en low forces qb high, so out is low and no node is left at mid-rail} 1800 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -900 0 0 {name=Msr_p3[1:0] L=0.5 W=1 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 1820 -930 0 0 {name=l140 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 1780 -900 0 0 {name=l141 sig_type=std_logic lab=VDDL,en}
C {devices/lab_pin.sym} 1820 -870 0 0 {name=l142 sig_type=std_logic lab=q,qb}
C {devices/lab_pin.sym} 1820 -900 0 0 {name=l143 sig_type=std_logic lab=VDDL}
T {w/l 1/0.5: the q side is a dummy that keeps the latch loads equal} 1860 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -780 0 0 {name=Msr_n3[1:0] L=0.5 W=1 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 1820 -810 0 0 {name=l144 sig_type=std_logic lab=mq_en,mqb_en}
C {devices/lab_pin.sym} 1780 -780 0 0 {name=l145 sig_type=std_logic lab=VDDL,en}
C {devices/lab_pin.sym} 1820 -750 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 -780 0 0 {name=l147 sig_type=std_logic lab=VSS}
T {w/l 1/0.5} 1860 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -300 0 0 {name=Ckick[1:0] model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -330 0 0 {name=l200 sig_type=std_logic lab=lp,ln}
C {devices/lab_pin.sym} 1000 -270 0 0 {name=l201 sig_type=std_logic lab=VSS,VSS}
T {7x7 um: holds lp and ln above VSS when the latch resets, 20 ns with R2p and R2n} 1060 -310 0 0 0.2 0.2 {}
