v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -900 0 0 {name=p1 lab=clk}
C {devices/iopin.sym} -600 -870 0 0 {name=p2 lab=en}
C {devices/iopin.sym} -600 -840 0 0 {name=p3 lab=vclk}
C {devices/iopin.sym} -600 -810 0 0 {name=p4 lab=fa1}
C {devices/iopin.sym} -600 -780 0 0 {name=p5 lab=fb1}
C {devices/iopin.sym} -600 -750 0 0 {name=p6 lab=fa2}
C {devices/iopin.sym} -600 -720 0 0 {name=p7 lab=fb2}
C {devices/iopin.sym} -600 -690 0 0 {name=p8 lab=ba}
C {devices/iopin.sym} -600 -660 0 0 {name=p9 lab=bb}
C {devices/iopin.sym} -600 -630 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -600 -600 0 0 {name=p11 lab=VDDL}
C {devices/iopin.sym} -600 -570 0 0 {name=p12 lab=VSS}
T {input buffers on VDDL} 0 -960 0 0 0.2 0.2 {}
T {clkb is a nand with en, so the input stage stops switching while off} -300 -1000 0 0 0.2 0.2 {}
T {w/l 1/0.15: as the inverter's pmos} -260 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -900 0 0 {name=Mclkgp L=0.15 W=1 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} -180 -930 0 0 {name=l200 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -220 -900 0 0 {name=l201 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -180 -870 0 0 {name=l202 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} -180 -900 0 0 {name=l203 sig_type=std_logic lab=VDDL}
T {w/l 1/0.15: two in series pull clkb down as fast as one of 0.5} -260 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -780 0 0 {name=Mclkgn L=0.15 W=1 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} -180 -810 0 0 {name=l204 sig_type=std_logic lab=clk_s}
C {devices/lab_pin.sym} -220 -780 0 0 {name=l205 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -180 -750 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 -780 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -900 0 0 {name=Mclkbp[1:0] L=0.15 W=1 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 20 -930 0 0 {name=l13 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l14 sig_type=std_logic lab=clk,en}
C {devices/lab_pin.sym} 20 -870 0 0 {name=l15 sig_type=std_logic lab=clkb,enb}
C {devices/lab_pin.sym} 20 -900 0 0 {name=l16 sig_type=std_logic lab=VDDL}
T {w/l 1/0.15: light input load} 60 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -780 0 0 {name=Mclkbn[1:0] L=0.15 W=1 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 20 -810 0 0 {name=l17 sig_type=std_logic lab=clkb,enb}
C {devices/lab_pin.sym} -20 -780 0 0 {name=l18 sig_type=std_logic lab=clk,en}
C {devices/lab_pin.sym} 20 -750 0 0 {name=l19 sig_type=std_logic lab=clk_s,VSS}
C {devices/lab_pin.sym} 20 -780 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {non-overlap latch, a while clk high} 400 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -900 0 0 {name=Mnor1[1:0] L=0.15 W=2 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 420 -930 0 0 {name=l21 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l22 sig_type=std_logic lab=clkb,clk}
C {devices/lab_pin.sym} 420 -870 0 0 {name=l23 sig_type=std_logic lab=m1a,m1b}
C {devices/lab_pin.sym} 420 -900 0 0 {name=l24 sig_type=std_logic lab=VDDL}
T {w/l 2/0.15: three in series} 460 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -780 0 0 {name=Mnor2[1:0] L=0.15 W=2 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 420 -810 0 0 {name=l25 sig_type=std_logic lab=m1a,m1b}
C {devices/lab_pin.sym} 380 -780 0 0 {name=l26 sig_type=std_logic lab=delb,dela}
C {devices/lab_pin.sym} 420 -750 0 0 {name=l27 sig_type=std_logic lab=m2a,m2b}
C {devices/lab_pin.sym} 420 -780 0 0 {name=l28 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/pfet_01v8.sym} 400 -660 0 0 {name=Mnor3[1:0] L=0.15 W=2 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 420 -690 0 0 {name=l29 sig_type=std_logic lab=m2a,m2b}
C {devices/lab_pin.sym} 380 -660 0 0 {name=l30 sig_type=std_logic lab=enb,enb}
C {devices/lab_pin.sym} 420 -630 0 0 {name=l31 sig_type=std_logic lab=phia,phib}
C {devices/lab_pin.sym} 420 -660 0 0 {name=l32 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 400 -540 0 0 {name=Mnor4[1:0] L=0.15 W=0.5 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 420 -570 0 0 {name=l33 sig_type=std_logic lab=phia,phib}
C {devices/lab_pin.sym} 380 -540 0 0 {name=l34 sig_type=std_logic lab=clkb,clk}
C {devices/lab_pin.sym} 420 -510 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -540 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {w/l 0.5/0.15} 460 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -420 0 0 {name=Mnor5[1:0] L=0.15 W=0.5 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 420 -450 0 0 {name=l37 sig_type=std_logic lab=phia,phib}
C {devices/lab_pin.sym} 380 -420 0 0 {name=l38 sig_type=std_logic lab=delb,dela}
C {devices/lab_pin.sym} 420 -390 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -420 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=Mnor6[1:0] L=0.15 W=0.5 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l41 sig_type=std_logic lab=phia,phib}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l42 sig_type=std_logic lab=enb,enb}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {gap delay, four slow inverters} 800 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -900 0 0 {name=Mdly1p[1:0] L=1.3 W=0.42 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 820 -930 0 0 {name=l45 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 780 -900 0 0 {name=l46 sig_type=std_logic lab=phia,phib}
C {devices/lab_pin.sym} 820 -870 0 0 {name=l47 sig_type=std_logic lab=phian,phibn}
C {devices/lab_pin.sym} 820 -900 0 0 {name=l48 sig_type=std_logic lab=VDDL}
T {w/l 0.42/1.3: slow inverters set the gap} 860 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -780 0 0 {name=Mdly1n[1:0] L=1.3 W=0.42 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 820 -810 0 0 {name=l49 sig_type=std_logic lab=phian,phibn}
C {devices/lab_pin.sym} 780 -780 0 0 {name=l50 sig_type=std_logic lab=phia,phib}
C {devices/lab_pin.sym} 820 -750 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -780 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -660 0 0 {name=Mdly2p[1:0] L=1.3 W=0.42 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 820 -690 0 0 {name=l53 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 780 -660 0 0 {name=l54 sig_type=std_logic lab=phian,phibn}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l55 sig_type=std_logic lab=q2a,q2b}
C {devices/lab_pin.sym} 820 -660 0 0 {name=l56 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 800 -540 0 0 {name=Mdly2n[1:0] L=1.3 W=0.42 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l57 sig_type=std_logic lab=q2a,q2b}
C {devices/lab_pin.sym} 780 -540 0 0 {name=l58 sig_type=std_logic lab=phian,phibn}
C {devices/lab_pin.sym} 820 -510 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -540 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -420 0 0 {name=Mdly3p[1:0] L=1.3 W=0.42 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 820 -450 0 0 {name=l61 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 780 -420 0 0 {name=l62 sig_type=std_logic lab=q2a,q2b}
C {devices/lab_pin.sym} 820 -390 0 0 {name=l63 sig_type=std_logic lab=q3a,q3b}
C {devices/lab_pin.sym} 820 -420 0 0 {name=l64 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=Mdly3n[1:0] L=1.3 W=0.42 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l65 sig_type=std_logic lab=q3a,q3b}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l66 sig_type=std_logic lab=q2a,q2b}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -180 0 0 {name=Mdly4p[1:0] L=1.3 W=0.42 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 820 -210 0 0 {name=l69 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 780 -180 0 0 {name=l70 sig_type=std_logic lab=q3a,q3b}
C {devices/lab_pin.sym} 820 -150 0 0 {name=l71 sig_type=std_logic lab=dela,delb}
C {devices/lab_pin.sym} 820 -180 0 0 {name=l72 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 800 -60 0 0 {name=Mdly4n[1:0] L=1.3 W=0.42 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 820 -90 0 0 {name=l73 sig_type=std_logic lab=dela,delb}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l74 sig_type=std_logic lab=q3a,q3b}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -60 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {shifter pull-downs} 800 20 0 0 0.2 0.2 {}
T {own inverter for Mlsn2, because a slow gate from the gap chain let the phases overlap at ss_cold} 800 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=Moffp[1:0] L=0.15 W=2 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 820 70 0 0 {name=l77 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 780 100 0 0 {name=l78 sig_type=std_logic lab=phia,phib}
C {devices/lab_pin.sym} 820 130 0 0 {name=l79 sig_type=std_logic lab=offa,offb}
C {devices/lab_pin.sym} 820 100 0 0 {name=l80 sig_type=std_logic lab=VDDL}
T {w/l 2/0.15, 1/0.15: fast full swing on Mlsn2} 860 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 220 0 0 {name=Moffn[1:0] L=0.15 W=1 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 820 190 0 0 {name=l81 sig_type=std_logic lab=offa,offb}
C {devices/lab_pin.sym} 780 220 0 0 {name=l82 sig_type=std_logic lab=phia,phib}
C {devices/lab_pin.sym} 820 250 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 220 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {level shifters, vclk pair then VDD pair} 1200 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -900 0 0 {name=Mlsn1[3:0] L=0.5 W=10 nf=1 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_pin.sym} 1220 -930 0 0 {name=l85 sig_type=std_logic lab=xa,xb,ua,ub}
C {devices/lab_pin.sym} 1180 -900 0 0 {name=l86 sig_type=std_logic lab=phia,phib,phia,phib}
C {devices/lab_pin.sym} 1220 -870 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -900 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {w/l 10/0.5: beats the latch at vddl 1.62 V} 1260 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -780 0 0 {name=Mlsn2[3:0] L=0.5 W=10 nf=1 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_pin.sym} 1220 -810 0 0 {name=l89 sig_type=std_logic lab=ya,yb,za,zb}
C {devices/lab_pin.sym} 1180 -780 0 0 {name=l90 sig_type=std_logic lab=offa,offb,offa,offb}
C {devices/lab_pin.sym} 1220 -750 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -780 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -660 0 0 {name=Mlsp1[3:0] L=0.5 W=3 nf=1 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {devices/lab_pin.sym} 1220 -690 0 0 {name=l93 sig_type=std_logic lab=vclk,vclk,VDD,VDD}
C {devices/lab_pin.sym} 1180 -660 0 0 {name=l94 sig_type=std_logic lab=ya,yb,za,zb}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l95 sig_type=std_logic lab=xa,xb,ua,ub}
C {devices/lab_pin.sym} 1220 -660 0 0 {name=l96 sig_type=std_logic lab=vclk,vclk,VDD,VDD}
T {w/l 3/0.5: latch, fast rise at vclk 1.35 V} 1260 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -540 0 0 {name=Mlsp2[3:0] L=0.5 W=3 nf=1 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l97 sig_type=std_logic lab=vclk,vclk,VDD,VDD}
C {devices/lab_pin.sym} 1180 -540 0 0 {name=l98 sig_type=std_logic lab=xa,xb,ua,ub}
C {devices/lab_pin.sym} 1220 -510 0 0 {name=l99 sig_type=std_logic lab=ya,yb,za,zb}
C {devices/lab_pin.sym} 1220 -540 0 0 {name=l100 sig_type=std_logic lab=vclk,vclk,VDD,VDD}
T {flying-capacitor drivers, x4 taper} 1600 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -900 0 0 {name=Mdrv1p[3:0] L=0.5 W=12 nf=1 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {devices/lab_pin.sym} 1620 -930 0 0 {name=l101 sig_type=std_logic lab=vclk}
C {devices/lab_pin.sym} 1580 -900 0 0 {name=l102 sig_type=std_logic lab=ya,yb,yb,ya}
C {devices/lab_pin.sym} 1620 -870 0 0 {name=l103 sig_type=std_logic lab=d1a1,d1b1,d1a2,d1b2}
C {devices/lab_pin.sym} 1620 -900 0 0 {name=l104 sig_type=std_logic lab=vclk}
T {w/l 12/0.5, 4/0.5} 1660 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -780 0 0 {name=Mdrv1n[3:0] L=0.5 W=4 nf=1 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_pin.sym} 1620 -810 0 0 {name=l105 sig_type=std_logic lab=d1a1,d1b1,d1a2,d1b2}
C {devices/lab_pin.sym} 1580 -780 0 0 {name=l106 sig_type=std_logic lab=ya,yb,yb,ya}
C {devices/lab_pin.sym} 1620 -750 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -780 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -660 0 0 {name=Mdrv2p[3:0] L=0.5 W=45 nf=1 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {devices/lab_pin.sym} 1620 -690 0 0 {name=l109 sig_type=std_logic lab=vclk}
C {devices/lab_pin.sym} 1580 -660 0 0 {name=l110 sig_type=std_logic lab=d1a1,d1b1,d1a2,d1b2}
C {devices/lab_pin.sym} 1620 -630 0 0 {name=l111 sig_type=std_logic lab=d2a1,d2b1,d2a2,d2b2}
C {devices/lab_pin.sym} 1620 -660 0 0 {name=l112 sig_type=std_logic lab=vclk}
T {w/l 45/0.5, 15/0.5} 1660 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -540 0 0 {name=Mdrv2n[3:0] L=0.5 W=15 nf=1 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_pin.sym} 1620 -570 0 0 {name=l113 sig_type=std_logic lab=d2a1,d2b1,d2a2,d2b2}
C {devices/lab_pin.sym} 1580 -540 0 0 {name=l114 sig_type=std_logic lab=d1a1,d1b1,d1a2,d1b2}
C {devices/lab_pin.sym} 1620 -510 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -540 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -420 0 0 {name=Mdrv3p[3:0] L=0.5 W=180 nf=1 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {devices/lab_pin.sym} 1620 -450 0 0 {name=l117 sig_type=std_logic lab=vclk}
C {devices/lab_pin.sym} 1580 -420 0 0 {name=l118 sig_type=std_logic lab=d2a1,d2b1,d2a2,d2b2}
C {devices/lab_pin.sym} 1620 -390 0 0 {name=l119 sig_type=std_logic lab=d3a1,d3b1,d3a2,d3b2}
C {devices/lab_pin.sym} 1620 -420 0 0 {name=l120 sig_type=std_logic lab=vclk}
T {w/l 180/0.5, 60/0.5} 1660 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -300 0 0 {name=Mdrv3n[3:0] L=0.5 W=60 nf=1 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=l121 sig_type=std_logic lab=d3a1,d3b1,d3a2,d3b2}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l122 sig_type=std_logic lab=d2a1,d2b1,d2a2,d2b2}
C {devices/lab_pin.sym} 1620 -270 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -180 0 0 {name=Mdrv4p[3:0] L=0.5 W=720 nf=1 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {devices/lab_pin.sym} 1620 -210 0 0 {name=l125 sig_type=std_logic lab=vclk}
C {devices/lab_pin.sym} 1580 -180 0 0 {name=l126 sig_type=std_logic lab=d3a1,d3b1,d3a2,d3b2}
C {devices/lab_pin.sym} 1620 -150 0 0 {name=l127 sig_type=std_logic lab=fa1,fb1,fa2,fb2}
C {devices/lab_pin.sym} 1620 -180 0 0 {name=l128 sig_type=std_logic lab=vclk}
T {w/l 720/0.5, 240/0.5: under 200 ohm at vclk 1.35 V} 1660 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -60 0 0 {name=Mdrv4n[3:0] L=0.5 W=240 nf=1 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_pin.sym} 1620 -90 0 0 {name=l129 sig_type=std_logic lab=fa1,fb1,fa2,fb2}
C {devices/lab_pin.sym} 1580 -60 0 0 {name=l130 sig_type=std_logic lab=d3a1,d3b1,d3a2,d3b2}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -60 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {boost phases, active low inside fa1 and fb1 high} 2000 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 -900 0 0 {name=Msense_n1[1:0] L=0.5 W=8 nf=1 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_pin.sym} 2020 -930 0 0 {name=l133 sig_type=std_logic lab=sxa,sxb}
C {devices/lab_pin.sym} 1980 -900 0 0 {name=l134 sig_type=std_logic lab=fa1,fb1}
C {devices/lab_pin.sym} 2020 -870 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 -900 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {w/l 8/0.5: beats the latch from vclk 1.35 V} 2060 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 -780 0 0 {name=Msense_n2[1:0] L=0.5 W=8 nf=1 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_pin.sym} 2020 -810 0 0 {name=l137 sig_type=std_logic lab=sa,sb}
C {devices/lab_pin.sym} 1980 -780 0 0 {name=l138 sig_type=std_logic lab=d3a1,d3b1}
C {devices/lab_pin.sym} 2020 -750 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 -780 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -660 0 0 {name=Msense_p1[1:0] L=1 W=0.5 nf=1 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {devices/lab_pin.sym} 2020 -690 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 -660 0 0 {name=l142 sig_type=std_logic lab=sa,sb}
C {devices/lab_pin.sym} 2020 -630 0 0 {name=l143 sig_type=std_logic lab=sxa,sxb}
C {devices/lab_pin.sym} 2020 -660 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {w/l 0.5/1: weak sense latch on VDD} 2060 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -540 0 0 {name=Msense_p2[1:0] L=1 W=0.5 nf=1 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {devices/lab_pin.sym} 2020 -570 0 0 {name=l145 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 -540 0 0 {name=l146 sig_type=std_logic lab=sxa,sxb}
C {devices/lab_pin.sym} 2020 -510 0 0 {name=l147 sig_type=std_logic lab=sa,sb}
C {devices/lab_pin.sym} 2020 -540 0 0 {name=l148 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -900 0 0 {name=Mgate_p[3:0] L=0.5 W=2 nf=1 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {devices/lab_pin.sym} 2420 -930 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 -900 0 0 {name=l150 sig_type=std_logic lab=za,sa,zb,sb}
C {devices/lab_pin.sym} 2420 -870 0 0 {name=l151 sig_type=std_logic lab=na,na,nb,nb}
C {devices/lab_pin.sym} 2420 -900 0 0 {name=l152 sig_type=std_logic lab=VDD}
T {w/l 2/0.5: nand of phase and sensed phase} 2460 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -780 0 0 {name=Mgate_n1[1:0] L=0.5 W=2 nf=1 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_pin.sym} 2420 -810 0 0 {name=l153 sig_type=std_logic lab=na,nb}
C {devices/lab_pin.sym} 2380 -780 0 0 {name=l154 sig_type=std_logic lab=za,zb}
C {devices/lab_pin.sym} 2420 -750 0 0 {name=l155 sig_type=std_logic lab=ga,gb}
C {devices/lab_pin.sym} 2420 -780 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {w/l 2/0.5} 2460 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -660 0 0 {name=Mgate_n2[1:0] L=0.5 W=2 nf=1 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_pin.sym} 2420 -690 0 0 {name=l157 sig_type=std_logic lab=ga,gb}
C {devices/lab_pin.sym} 2380 -660 0 0 {name=l158 sig_type=std_logic lab=sa,sb}
C {devices/lab_pin.sym} 2420 -630 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 -660 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -900 0 0 {name=Mbst1p[1:0] L=0.5 W=4 nf=1 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {devices/lab_pin.sym} 2820 -930 0 0 {name=l161 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2780 -900 0 0 {name=l162 sig_type=std_logic lab=na,nb}
C {devices/lab_pin.sym} 2820 -870 0 0 {name=l163 sig_type=std_logic lab=e1a,e1b}
C {devices/lab_pin.sym} 2820 -900 0 0 {name=l164 sig_type=std_logic lab=VDD}
T {w/l 4/0.5, 2/0.5} 2860 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 -780 0 0 {name=Mbst1n[1:0] L=0.5 W=2 nf=1 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_pin.sym} 2820 -810 0 0 {name=l165 sig_type=std_logic lab=e1a,e1b}
C {devices/lab_pin.sym} 2780 -780 0 0 {name=l166 sig_type=std_logic lab=na,nb}
C {devices/lab_pin.sym} 2820 -750 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 -780 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -660 0 0 {name=Mbst2p[1:0] L=0.5 W=16 nf=1 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {devices/lab_pin.sym} 2820 -690 0 0 {name=l169 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2780 -660 0 0 {name=l170 sig_type=std_logic lab=e1a,e1b}
C {devices/lab_pin.sym} 2820 -630 0 0 {name=l171 sig_type=std_logic lab=ba,bb}
C {devices/lab_pin.sym} 2820 -660 0 0 {name=l172 sig_type=std_logic lab=VDD}
T {w/l 16/0.5, 8/0.5: 1 pF boost capacitors} 2860 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 -540 0 0 {name=Mbst2n[1:0] L=0.5 W=8 nf=1 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_pin.sym} 2820 -570 0 0 {name=l173 sig_type=std_logic lab=ba,bb}
C {devices/lab_pin.sym} 2780 -540 0 0 {name=l174 sig_type=std_logic lab=e1a,e1b}
C {devices/lab_pin.sym} 2820 -510 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 -540 0 0 {name=l176 sig_type=std_logic lab=VSS}
