v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=en}
C {devices/ipin.sym} -200 -370 0 0 {name=p2 lab=VREF}
C {devices/opin.sym} -200 -340 0 0 {name=p3 lab=pgood}
C {devices/iopin.sym} -200 -310 0 0 {name=p4 lab=ib_ldo}
C {devices/iopin.sym} -200 -280 0 0 {name=p5 lab=ib_cmp}
C {devices/iopin.sym} -200 -250 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 -220 0 0 {name=p7 lab=VDDL}
C {devices/iopin.sym} -200 -190 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MENP
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -430 0 1 {name=p9 lab=VDDL}
C {devices/lab_pin.sym} -20 -400 0 0 {name=p10 lab=en}
C {devices/lab_pin.sym} 20 -370 0 1 {name=p11 lab=en_b}
C {devices/lab_pin.sym} 20 -400 0 1 {name=p12 lab=VDDL}
T {L 0.5: low leakage when off} 70 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -240 0 0 {name=MENN
W=0.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -270 0 1 {name=p13 lab=en_b}
C {devices/lab_pin.sym} -20 -240 0 0 {name=p14 lab=en}
C {devices/lab_pin.sym} 20 -210 0 1 {name=p15 lab=VSS}
C {devices/lab_pin.sym} 20 -240 0 1 {name=p16 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -80 0 0 {name=MLSP1
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -110 0 1 {name=p17 lab=VDD}
C {devices/lab_pin.sym} -20 -80 0 0 {name=p18 lab=en_h}
C {devices/lab_pin.sym} 20 -50 0 1 {name=p19 lab=en_hb}
C {devices/lab_pin.sym} 20 -80 0 1 {name=p20 lab=VDD}
T {weak pull-ups, 1.62 V drive wins} 70 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 80 0 0 {name=MLSP2
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 50 0 1 {name=p21 lab=VDD}
C {devices/lab_pin.sym} -20 80 0 0 {name=p22 lab=en_hb}
C {devices/lab_pin.sym} 20 110 0 1 {name=p23 lab=en_h}
C {devices/lab_pin.sym} 20 80 0 1 {name=p24 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 240 0 0 {name=MLSN1
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 210 0 1 {name=p25 lab=en_hb}
C {devices/lab_pin.sym} -20 240 0 0 {name=p26 lab=en}
C {devices/lab_pin.sym} 20 270 0 1 {name=p27 lab=VSS}
C {devices/lab_pin.sym} 20 240 0 1 {name=p28 lab=VSS}
T {level shift to VDD} 70 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=MLSN2
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=p29 lab=en_h}
C {devices/lab_pin.sym} -20 400 0 0 {name=p30 lab=en_b}
C {devices/lab_pin.sym} 20 430 0 1 {name=p31 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=p32 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -400 0 0 {name=MOFFP
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -430 0 1 {name=p33 lab=VDD}
C {devices/lab_pin.sym} 380 -400 0 0 {name=p34 lab=en_h}
C {devices/lab_pin.sym} 420 -370 0 1 {name=p35 lab=pbias}
C {devices/lab_pin.sym} 420 -400 0 1 {name=p36 lab=VDD}
T {off: pbias to VDD} 470 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -240 0 0 {name=MP1
W=2
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -270 0 1 {name=p37 lab=VDD}
C {devices/lab_pin.sym} 380 -240 0 0 {name=p38 lab=pbias}
C {devices/lab_pin.sym} 420 -210 0 1 {name=p39 lab=nbias}
C {devices/lab_pin.sym} 420 -240 0 1 {name=p40 lab=VDD}
T {W/L 2/8: mirror, 0.7 to 1.7 uA over corners} 470 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -80 0 0 {name=MP2
W=2
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -110 0 1 {name=p41 lab=VDD}
C {devices/lab_pin.sym} 380 -80 0 0 {name=p42 lab=pbias}
C {devices/lab_pin.sym} 420 -50 0 1 {name=p43 lab=pbias}
C {devices/lab_pin.sym} 420 -80 0 1 {name=p44 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 80 0 0 {name=MN1
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 50 0 1 {name=p45 lab=nbias}
C {devices/lab_pin.sym} 380 80 0 0 {name=p46 lab=nbias}
C {devices/lab_pin.sym} 420 110 0 1 {name=p47 lab=VSS}
C {devices/lab_pin.sym} 420 80 0 1 {name=p48 lab=VSS}
T {W/L 4/4: unit nmos} 470 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 240 0 0 {name=MN2[3:0]
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 210 0 1 {name=p49 lab=pbias}
C {devices/lab_pin.sym} 380 240 0 0 {name=p50 lab=nbias}
C {devices/lab_pin.sym} 420 270 0 1 {name=p51 lab=rsrc}
C {devices/lab_pin.sym} 420 240 0 1 {name=p52 lab=VSS}
T {4 units: K = 4} 470 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 400 0 0 {name=RCORE
W=1
L=203.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 370 0 1 {name=p53 lab=rsrc}
C {devices/lab_pin.sym} 400 430 0 1 {name=p54 lab=VSS}
C {devices/lab_pin.sym} 380 400 0 0 {name=p55 lab=VSS}
T {sets 1 uA at tt with K, rises with temperature} 470 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 560 0 0 {name=MOFFN
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 530 0 1 {name=p56 lab=nbias}
C {devices/lab_pin.sym} 380 560 0 0 {name=p57 lab=en_hb}
C {devices/lab_pin.sym} 420 590 0 1 {name=p58 lab=VSS}
C {devices/lab_pin.sym} 420 560 0 1 {name=p59 lab=VSS}
T {off: nbias to VSS} 470 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -400 0 0 {name=MSUP[3:0]
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -430 0 1 {name=p60 lab=VDD,kick_chain[2:0]}
C {devices/lab_pin.sym} 780 -400 0 0 {name=p61 lab=VSS}
C {devices/lab_pin.sym} 820 -370 0 1 {name=p62 lab=kick_chain[2:0],kick_top}
C {devices/lab_pin.sym} 820 -400 0 1 {name=p63 lab=VDD}
T {L = 80 in series: weak pull-up, gates held on} 870 -410 0 0 0.2 0.2 {}
T {switched below the chain, which stays on at VDD, because long channels that form at the enable edge drag their inner nodes far past the rails in the model} 870 -620 0 0 0.2 0.2 {}
T {W/L 0.42/1: its on-resistance is small against the chain} 870 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -560 0 0 {name=MSUE
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -590 0 1 {name=p200 lab=kick_top}
C {devices/lab_pin.sym} 780 -560 0 0 {name=p201 lab=en_hb}
C {devices/lab_pin.sym} 820 -530 0 1 {name=p202 lab=kick}
C {devices/lab_pin.sym} 820 -560 0 1 {name=p203 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -240 0 0 {name=MSUK
W=16
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -270 0 1 {name=p64 lab=kick}
C {devices/lab_pin.sym} 780 -240 0 0 {name=p65 lab=nbias}
C {devices/lab_pin.sym} 820 -210 0 1 {name=p66 lab=VSS}
C {devices/lab_pin.sym} 820 -240 0 1 {name=p67 lab=VSS}
T {4 units: kick low once current flows} 870 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -80 0 0 {name=MSUD
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -110 0 1 {name=p68 lab=kick}
C {devices/lab_pin.sym} 780 -80 0 0 {name=p69 lab=en_hb}
C {devices/lab_pin.sym} 820 -50 0 1 {name=p70 lab=VSS}
C {devices/lab_pin.sym} 820 -80 0 1 {name=p71 lab=VSS}
T {off: no kick} 870 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 80 0 0 {name=MSU
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 50 0 1 {name=p72 lab=pbias}
C {devices/lab_pin.sym} 780 80 0 0 {name=p73 lab=kick}
C {devices/lab_pin.sym} 820 110 0 1 {name=p74 lab=VSS}
C {devices/lab_pin.sym} 820 80 0 1 {name=p75 lab=VSS}
T {start-up pull on pbias} 870 70 0 0 0.2 0.2 {}
T {ib_cmp, 0.7 to 1.7 uA over corners} 870 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 400 0 0 {name=MOUT2
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 370 0 1 {name=p80 lab=ib_cmp}
C {devices/lab_pin.sym} 780 400 0 0 {name=p81 lab=nbias}
C {devices/lab_pin.sym} 820 430 0 1 {name=p82 lab=VSS}
C {devices/lab_pin.sym} 820 400 0 1 {name=p83 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 -400 0 0 {name=RTOP
W=0.69
L=2803.48
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -430 0 1 {name=p84 lab=VDD}
C {devices/lab_pin.sym} 1200 -370 0 1 {name=p85 lab=tap}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=p86 lab=VSS}
T {40 units of L 69 merged above the tap} 1270 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -240 0 0 {name=RBOT
W=0.69
L=2102.33
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -270 0 1 {name=p87 lab=tap}
C {devices/lab_pin.sym} 1200 -210 0 1 {name=p88 lab=mid}
C {devices/lab_pin.sym} 1180 -240 0 0 {name=p89 lab=VSS}
T {30 units merged below: 2.8 V trip} 1270 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -80 0 0 {name=RHYS
W=0.69
L=139.12
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -110 0 1 {name=p90 lab=mid}
C {devices/lab_pin.sym} 1200 -50 0 1 {name=p91 lab=low}
C {devices/lab_pin.sym} 1180 -80 0 0 {name=p92 lab=VSS}
T {2 units merged: 2.7 V once good} 1270 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 80 0 0 {name=MHYS
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 50 0 1 {name=p93 lab=mid}
C {devices/lab_pin.sym} 1180 80 0 0 {name=p94 lab=good_hb}
C {devices/lab_pin.sym} 1220 110 0 1 {name=p95 lab=low}
C {devices/lab_pin.sym} 1220 80 0 1 {name=p96 lab=VSS}
T {shorts RHYS until good} 1270 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 240 0 0 {name=MDIV
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 210 0 1 {name=p97 lab=low}
C {devices/lab_pin.sym} 1180 240 0 0 {name=p98 lab=en_h}
C {devices/lab_pin.sym} 1220 270 0 1 {name=p99 lab=VSS}
C {devices/lab_pin.sym} 1220 240 0 1 {name=p100 lab=VSS}
T {divider off with en} 1270 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -400 0 0 {name=MCLA
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=p101 lab=VDD}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=p102 lab=da}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=p103 lab=da}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=p104 lab=VDD}
T {W/L 1/4: 0.5 uA} 1670 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -240 0 0 {name=MCLB
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=p105 lab=VDD}
C {devices/lab_pin.sym} 1580 -240 0 0 {name=p106 lab=da}
C {devices/lab_pin.sym} 1620 -210 0 1 {name=p107 lab=out1}
C {devices/lab_pin.sym} 1620 -240 0 1 {name=p108 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -80 0 0 {name=MCOFF
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -110 0 1 {name=p109 lab=VDD}
C {devices/lab_pin.sym} 1580 -80 0 0 {name=p110 lab=en_h}
C {devices/lab_pin.sym} 1620 -50 0 1 {name=p111 lab=out1}
C {devices/lab_pin.sym} 1620 -80 0 1 {name=p112 lab=VDD}
T {off: out1 high} 1670 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 80 0 0 {name=MCA
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 50 0 1 {name=p113 lab=da}
C {devices/lab_pin.sym} 1580 80 0 0 {name=p114 lab=VREF}
C {devices/lab_pin.sym} 1620 110 0 1 {name=p115 lab=tail}
C {devices/lab_pin.sym} 1620 80 0 1 {name=p116 lab=VSS}
T {input pair} 1670 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 240 0 0 {name=MCB
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 210 0 1 {name=p117 lab=out1}
C {devices/lab_pin.sym} 1580 240 0 0 {name=p118 lab=tap}
C {devices/lab_pin.sym} 1620 270 0 1 {name=p119 lab=tail}
C {devices/lab_pin.sym} 1620 240 0 1 {name=p120 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 400 0 0 {name=MCT
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 370 0 1 {name=p121 lab=tail}
C {devices/lab_pin.sym} 1580 400 0 0 {name=p122 lab=nbias}
C {devices/lab_pin.sym} 1620 430 0 1 {name=p123 lab=VSS}
C {devices/lab_pin.sym} 1620 400 0 1 {name=p124 lab=VSS}
T {0.7 to 1.7 uA tail} 1670 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -400 0 0 {name=MC2P
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=p125 lab=VDD}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=p126 lab=out1}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=p127 lab=out2}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=p128 lab=VDD}
T {twice MCLA: no systematic offset} 2070 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 -240 0 0 {name=MC2N
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=p129 lab=out2}
C {devices/lab_pin.sym} 1980 -240 0 0 {name=p130 lab=nbias}
C {devices/lab_pin.sym} 2020 -210 0 1 {name=p131 lab=VSS}
C {devices/lab_pin.sym} 2020 -240 0 1 {name=p132 lab=VSS}
T {1 uA} 2070 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 -80 0 0 {name=MC2OFF
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -110 0 1 {name=p133 lab=out2}
C {devices/lab_pin.sym} 1980 -80 0 0 {name=p134 lab=en_hb}
C {devices/lab_pin.sym} 2020 -50 0 1 {name=p135 lab=VSS}
C {devices/lab_pin.sym} 2020 -80 0 1 {name=p136 lab=VSS}
T {off: out2 low} 2070 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 80 0 0 {name=MCUR
W=2
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 50 0 1 {name=p137 lab=VDD}
C {devices/lab_pin.sym} 1980 80 0 0 {name=p138 lab=pbias}
C {devices/lab_pin.sym} 2020 110 0 1 {name=p139 lab=cur}
C {devices/lab_pin.sym} 2020 80 0 1 {name=p140 lab=VDD}
T {1 uA up against 0.5 uA down} 2070 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 240 0 0 {name=MCURN
W=2.0
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 210 0 1 {name=p141 lab=cur}
C {devices/lab_pin.sym} 1980 240 0 0 {name=p142 lab=nbias}
C {devices/lab_pin.sym} 2020 270 0 1 {name=p143 lab=VSS}
C {devices/lab_pin.sym} 2020 240 0 1 {name=p144 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 400 0 0 {name=MCUROFF
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 370 0 1 {name=p145 lab=cur}
C {devices/lab_pin.sym} 1980 400 0 0 {name=p146 lab=en_hb}
C {devices/lab_pin.sym} 2020 430 0 1 {name=p147 lab=VSS}
C {devices/lab_pin.sym} 2020 400 0 1 {name=p148 lab=VSS}
T {off: cur low} 2070 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -400 0 0 {name=MIVKP
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -430 0 1 {name=p149 lab=VDD}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=p150 lab=kick}
C {devices/lab_pin.sym} 2420 -370 0 1 {name=p151 lab=started}
C {devices/lab_pin.sym} 2420 -400 0 1 {name=p152 lab=VDD}
T {start-up done} 2470 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -240 0 0 {name=MIVKN
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=p153 lab=started}
C {devices/lab_pin.sym} 2380 -240 0 0 {name=p154 lab=kick}
C {devices/lab_pin.sym} 2420 -210 0 1 {name=p155 lab=VSS}
C {devices/lab_pin.sym} 2420 -240 0 1 {name=p156 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -80 0 0 {name=MNDP1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -110 0 1 {name=p157 lab=VDD}
C {devices/lab_pin.sym} 2380 -80 0 0 {name=p158 lab=en_h}
C {devices/lab_pin.sym} 2420 -50 0 1 {name=p159 lab=good_hb}
C {devices/lab_pin.sym} 2420 -80 0 1 {name=p160 lab=VDD}
T {en, current, started and VDD} 2470 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 80 0 0 {name=MNDP2
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 50 0 1 {name=p161 lab=VDD}
C {devices/lab_pin.sym} 2380 80 0 0 {name=p162 lab=cur}
C {devices/lab_pin.sym} 2420 110 0 1 {name=p163 lab=good_hb}
C {devices/lab_pin.sym} 2420 80 0 1 {name=p164 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 240 0 0 {name=MNDP3
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 210 0 1 {name=p165 lab=VDD}
C {devices/lab_pin.sym} 2380 240 0 0 {name=p166 lab=started}
C {devices/lab_pin.sym} 2420 270 0 1 {name=p167 lab=good_hb}
C {devices/lab_pin.sym} 2420 240 0 1 {name=p168 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 400 0 0 {name=MNDP4
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 370 0 1 {name=p169 lab=VDD}
C {devices/lab_pin.sym} 2380 400 0 0 {name=p170 lab=out2}
C {devices/lab_pin.sym} 2420 430 0 1 {name=p171 lab=good_hb}
C {devices/lab_pin.sym} 2420 400 0 1 {name=p172 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 560 0 0 {name=MNDN1
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 530 0 1 {name=p173 lab=good_hb}
C {devices/lab_pin.sym} 2380 560 0 0 {name=p174 lab=en_h}
C {devices/lab_pin.sym} 2420 590 0 1 {name=p175 lab=nand1}
C {devices/lab_pin.sym} 2420 560 0 1 {name=p176 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 720 0 0 {name=MNDN2
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 690 0 1 {name=p177 lab=nand1}
C {devices/lab_pin.sym} 2380 720 0 0 {name=p178 lab=cur}
C {devices/lab_pin.sym} 2420 750 0 1 {name=p179 lab=nand2}
C {devices/lab_pin.sym} 2420 720 0 1 {name=p180 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 880 0 0 {name=MNDN3
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 850 0 1 {name=p181 lab=nand2}
C {devices/lab_pin.sym} 2380 880 0 0 {name=p182 lab=started}
C {devices/lab_pin.sym} 2420 910 0 1 {name=p183 lab=nand3}
C {devices/lab_pin.sym} 2420 880 0 1 {name=p184 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 1040 0 0 {name=MNDN4
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 1010 0 1 {name=p185 lab=nand3}
C {devices/lab_pin.sym} 2380 1040 0 0 {name=p186 lab=out2}
C {devices/lab_pin.sym} 2420 1070 0 1 {name=p187 lab=VSS}
C {devices/lab_pin.sym} 2420 1040 0 1 {name=p188 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 1200 0 0 {name=MIVGP
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=p189 lab=VDD}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=p190 lab=good_hb}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=p191 lab=good_h}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=p192 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 1360 0 0 {name=MIVGN
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 1330 0 1 {name=p193 lab=good_h}
C {devices/lab_pin.sym} 2380 1360 0 0 {name=p194 lab=good_hb}
C {devices/lab_pin.sym} 2420 1390 0 1 {name=p195 lab=VSS}
C {devices/lab_pin.sym} 2420 1360 0 1 {name=p196 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -400 0 0 {name=MDNP
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -430 0 1 {name=p197 lab=VDDL}
C {devices/lab_pin.sym} 2780 -400 0 0 {name=p198 lab=good_h}
C {devices/lab_pin.sym} 2820 -370 0 1 {name=p199 lab=pgood_b}
C {devices/lab_pin.sym} 2820 -400 0 1 {name=p200 lab=VDDL}
T {thick inverter on VDDL: shift down} 2870 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 -240 0 0 {name=MDNN
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -270 0 1 {name=p201 lab=pgood_b}
C {devices/lab_pin.sym} 2780 -240 0 0 {name=p202 lab=good_h}
C {devices/lab_pin.sym} 2820 -210 0 1 {name=p203 lab=VSS}
C {devices/lab_pin.sym} 2820 -240 0 1 {name=p204 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -80 0 0 {name=MPGP
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -110 0 1 {name=p205 lab=VDDL}
C {devices/lab_pin.sym} 2780 -80 0 0 {name=p206 lab=pgood_b}
C {devices/lab_pin.sym} 2820 -50 0 1 {name=p207 lab=pgood}
C {devices/lab_pin.sym} 2820 -80 0 1 {name=p208 lab=VDDL}
T {output buffer} 2870 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 80 0 0 {name=MPGN
W=0.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 50 0 1 {name=p209 lab=pgood}
C {devices/lab_pin.sym} 2780 80 0 0 {name=p210 lab=pgood_b}
C {devices/lab_pin.sym} 2820 110 0 1 {name=p211 lab=VSS}
C {devices/lab_pin.sym} 2820 80 0 1 {name=p212 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 -400 0 0 {name=MVLA
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 -430 0 1 {name=p301 lab=VDD}
C {devices/lab_pin.sym} 3180 -400 0 0 {name=p302 lab=va}
C {devices/lab_pin.sym} 3220 -370 0 1 {name=p303 lab=va}
C {devices/lab_pin.sym} 3220 -400 0 1 {name=p304 lab=VDD}
T {mirror load of the reference amplifier} 3270 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 -240 0 0 {name=MVLB
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 -270 0 1 {name=p305 lab=VDD}
C {devices/lab_pin.sym} 3180 -240 0 0 {name=p306 lab=va}
C {devices/lab_pin.sym} 3220 -210 0 1 {name=p307 lab=vg}
C {devices/lab_pin.sym} 3220 -240 0 1 {name=p308 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 -80 0 0 {name=MVA
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 -110 0 1 {name=p309 lab=va}
C {devices/lab_pin.sym} 3180 -80 0 0 {name=p310 lab=VREF}
C {devices/lab_pin.sym} 3220 -50 0 1 {name=p311 lab=vtail}
C {devices/lab_pin.sym} 3220 -80 0 1 {name=p312 lab=VSS}
T {input pair, VREF against vx} 3270 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 80 0 0 {name=MVB
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 50 0 1 {name=p313 lab=vg}
C {devices/lab_pin.sym} 3180 80 0 0 {name=p314 lab=vx}
C {devices/lab_pin.sym} 3220 110 0 1 {name=p315 lab=vtail}
C {devices/lab_pin.sym} 3220 80 0 1 {name=p316 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 240 0 0 {name=MVT
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 210 0 1 {name=p317 lab=vtail}
C {devices/lab_pin.sym} 3180 240 0 0 {name=p318 lab=nbias}
C {devices/lab_pin.sym} 3220 270 0 1 {name=p319 lab=VSS}
C {devices/lab_pin.sym} 3220 240 0 1 {name=p320 lab=VSS}
T {tail from the beta multiplier} 3270 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 400 0 0 {name=MVX
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 370 0 1 {name=p321 lab=ib_ldo}
C {devices/lab_pin.sym} 3180 400 0 0 {name=p322 lab=vg}
C {devices/lab_pin.sym} 3220 430 0 1 {name=p323 lab=vx}
C {devices/lab_pin.sym} 3220 400 0 1 {name=p324 lab=VSS}
T {holds VREF across RVI} 3270 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 560 0 0 {name=RVI
W=0.35
L=1203.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3200 530 0 1 {name=p325 lab=vx}
C {devices/lab_pin.sym} 3200 590 0 1 {name=p326 lab=VSS}
C {devices/lab_pin.sym} 3180 560 0 0 {name=p327 lab=VSS}
T {1.2 Mohm: ib_ldo of 1 uA, 0.9 to 1.1 uA over corners} 3270 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 720 0 0 {name=CVG
W=12
L=12
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 3200 690 0 1 {name=p328 lab=vg}
C {devices/lab_pin.sym} 3200 750 0 1 {name=p329 lab=VSS}
T {0.3 pF, one pole for the follower loop} 3270 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 880 0 0 {name=MVOFF
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 850 0 1 {name=p330 lab=vg}
C {devices/lab_pin.sym} 3180 880 0 0 {name=p331 lab=en_hb}
C {devices/lab_pin.sym} 3220 910 0 1 {name=p332 lab=VSS}
C {devices/lab_pin.sym} 3220 880 0 1 {name=p333 lab=VSS}
T {off: ib_ldo open} 3270 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 560 0 0 {name=Mcapcur
W=8
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 530 0 1 {name=p334 lab=VDD}
C {devices/lab_pin.sym} 2780 560 0 0 {name=p335 lab=cur}
C {devices/lab_pin.sym} 2820 590 0 1 {name=p336 lab=VDD}
C {devices/lab_pin.sym} 2820 560 0 1 {name=p337 lab=VDD}
T {ballast: keeps cur above VSS as pbias falls at enable} 2870 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 720 0 0 {name=Mcapnand1
W=4
L=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 690 0 1 {name=p338 lab=VDD}
C {devices/lab_pin.sym} 2780 720 0 0 {name=p339 lab=nand1}
C {devices/lab_pin.sym} 2820 750 0 1 {name=p340 lab=VDD}
C {devices/lab_pin.sym} 2820 720 0 1 {name=p341 lab=VDD}
T {ballast, as nand2; nand1 itself stayed above VSS} 2870 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 880 0 0 {name=Mcapnand2
W=4
L=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 850 0 1 {name=p342 lab=VDD}
C {devices/lab_pin.sym} 2780 880 0 0 {name=p343 lab=nand2}
C {devices/lab_pin.sym} 2820 910 0 1 {name=p344 lab=VDD}
C {devices/lab_pin.sym} 2820 880 0 1 {name=p345 lab=VDD}
T {ballast: keeps the stack node above VSS as started falls} 2870 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 1040 0 0 {name=Mcapnand3
W=4
L=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 1010 0 1 {name=p346 lab=VDD}
C {devices/lab_pin.sym} 2780 1040 0 0 {name=p347 lab=nand3}
C {devices/lab_pin.sym} 2820 1070 0 1 {name=p348 lab=VDD}
C {devices/lab_pin.sym} 2820 1040 0 1 {name=p349 lab=VDD}
T {ballast, as nand2} 2870 1030 0 0 0.2 0.2 {}
