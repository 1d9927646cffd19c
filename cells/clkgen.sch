v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1300 -720 0 0 {name=p1 lab=clk}
C {devices/iopin.sym} -1300 -560 0 0 {name=p2 lab=en}
C {devices/iopin.sym} 2550 -1600 0 0 {name=p3 lab=vclk}
C {devices/iopin.sym} 3800 -1200 0 1 {name=p4 lab=fa1}
C {devices/iopin.sym} 3800 -700 0 1 {name=p5 lab=fb1}
C {devices/iopin.sym} 3800 -200 0 1 {name=p6 lab=fa2}
C {devices/iopin.sym} 3800 300 0 1 {name=p7 lab=fb2}
C {devices/iopin.sym} 5300 -700 0 1 {name=p8 lab=ba}
C {devices/iopin.sym} 5300 300 0 1 {name=p9 lab=bb}
C {devices/iopin.sym} 3950 -1600 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -1100 -1600 0 0 {name=p11 lab=VDDL}
C {devices/iopin.sym} -1100 -1560 0 0 {name=p12 lab=VSS}
N -1300 -720 -980 -720 {}
N -1300 -560 -980 -560 {}
N -1100 -1600 -1000 -1600 {}
N -1100 -1560 -1060 -1560 {}
N -1060 -1560 -1060 -500 {}
N -1060 -500 -1000 -500 {}
N -1000 -1600 -1000 -900 {}
N -1000 -900 -880 -900 {}
N -1000 -500 -720 -500 {}
N -1000 -400 -840 -400 {}
N -1000 0 -840 0 {}
N -980 -720 -780 -720 {}
N -980 -560 -980 -200 {}
N -980 -560 -940 -560 {}
N -980 -200 -900 -200 {}
N -940 -840 -940 -560 {}
N -940 -840 -920 -840 {}
N -940 -560 -760 -560 {}
N -900 -340 -900 -200 {}
N -900 -340 -880 -340 {}
N -900 -200 -900 -60 {}
N -900 -60 -880 -60 {}
N -880 -900 -880 -870 {}
N -880 -900 -850 -900 {}
N -880 -840 -850 -840 {}
N -880 -810 -880 -750 {}
N -880 -750 -720 -750 {}
N -850 -900 -850 -840 {}
N -850 -900 -720 -900 {}
N -840 -400 -840 -370 {}
N -840 -400 -810 -400 {}
N -840 -340 -810 -340 {}
N -840 -310 -840 -200 {}
N -840 -200 -840 -90 {}
N -840 -200 -700 -200 {}
N -840 -60 -810 -60 {}
N -840 -30 -840 0 {}
N -840 0 -810 0 {}
N -810 -400 -810 -340 {}
N -810 -400 -600 -400 {}
N -810 -60 -810 0 {}
N -810 0 -600 0 {}
N -780 -840 -780 -720 {}
N -780 -840 -760 -840 {}
N -780 -720 -780 -650 {}
N -780 -650 -760 -650 {}
N -720 -900 -720 -870 {}
N -720 -900 -690 -900 {}
N -720 -840 -690 -840 {}
N -720 -810 -720 -750 {}
N -720 -750 -720 -680 {}
N -720 -750 -600 -750 {}
N -720 -650 -690 -650 {}
N -720 -620 -720 -605 {}
N -720 -605 -720 -590 {}
N -720 -560 -690 -560 {}
N -720 -530 -720 -500 {}
N -720 -500 -690 -500 {}
N -690 -900 -690 -840 {}
N -690 -900 -600 -900 {}
N -690 -650 -690 -560 {}
N -690 -560 -690 -500 {}
N -690 -500 -600 -500 {}
N -200 -1400 420 -1400 {}
N -200 -1340 -40 -1340 {}
N -200 -1250 80 -1250 {}
N -200 -1160 200 -1160 {}
N -200 -1000 20 -1000 {}
N -200 100 420 100 {}
N -200 160 -40 160 {}
N -200 250 80 250 {}
N -200 340 200 340 {}
N -200 500 20 500 {}
N -40 -1340 -40 -1060 {}
N -40 -1340 380 -1340 {}
N -40 -1060 -20 -1060 {}
N -40 160 -40 440 {}
N -40 160 380 160 {}
N -40 440 -20 440 {}
N 20 -1110 20 -1090 {}
N 20 -1110 140 -1110 {}
N 20 -1060 50 -1060 {}
N 20 -1030 20 -1000 {}
N 20 -1000 50 -1000 {}
N 20 390 20 410 {}
N 20 390 140 390 {}
N 20 440 50 440 {}
N 20 470 20 500 {}
N 20 500 50 500 {}
N 50 -1060 50 -1000 {}
N 50 -1000 140 -1000 {}
N 50 440 50 500 {}
N 50 500 140 500 {}
N 80 -1250 80 -1060 {}
N 80 -1250 380 -1250 {}
N 80 -1060 100 -1060 {}
N 80 250 80 440 {}
N 80 250 380 250 {}
N 80 440 100 440 {}
N 140 -1110 140 -1090 {}
N 140 -1110 260 -1110 {}
N 140 -1060 170 -1060 {}
N 140 -1030 140 -1000 {}
N 140 -1000 170 -1000 {}
N 140 390 140 410 {}
N 140 390 260 390 {}
N 140 440 170 440 {}
N 140 470 140 500 {}
N 140 500 170 500 {}
N 170 -1060 170 -1000 {}
N 170 -1000 260 -1000 {}
N 170 440 170 500 {}
N 170 500 260 500 {}
N 200 -1160 200 -1060 {}
N 200 -1160 380 -1160 {}
N 200 -1060 220 -1060 {}
N 200 340 200 440 {}
N 200 340 380 340 {}
N 200 440 220 440 {}
N 260 -1110 260 -1090 {}
N 260 -1110 420 -1110 {}
N 260 -1060 290 -1060 {}
N 260 -1030 260 -1000 {}
N 260 -1000 290 -1000 {}
N 260 390 260 410 {}
N 260 390 420 390 {}
N 260 440 290 440 {}
N 260 470 260 500 {}
N 260 500 290 500 {}
N 290 -1060 290 -1000 {}
N 290 -1000 560 -1000 {}
N 290 440 290 500 {}
N 290 500 560 500 {}
N 420 -1400 420 -1370 {}
N 420 -1400 450 -1400 {}
N 420 -1340 450 -1340 {}
N 420 -1310 420 -1295 {}
N 420 -1295 420 -1280 {}
N 420 -1250 450 -1250 {}
N 420 -1220 420 -1205 {}
N 420 -1205 420 -1190 {}
N 420 -1160 450 -1160 {}
N 420 -1130 420 -1110 {}
N 420 -1110 560 -1110 {}
N 420 100 420 130 {}
N 420 100 450 100 {}
N 420 160 450 160 {}
N 420 190 420 205 {}
N 420 205 420 220 {}
N 420 250 450 250 {}
N 420 280 420 295 {}
N 420 295 420 310 {}
N 420 340 450 340 {}
N 420 370 420 390 {}
N 420 390 560 390 {}
N 450 -1400 450 -1340 {}
N 450 -1400 560 -1400 {}
N 450 -1340 450 -1250 {}
N 450 -1250 450 -1160 {}
N 450 100 450 160 {}
N 450 100 560 100 {}
N 450 160 450 250 {}
N 450 250 450 340 {}
N 760 -1400 920 -1400 {}
N 760 -1200 860 -1200 {}
N 760 -1000 920 -1000 {}
N 760 -900 920 -900 {}
N 760 -700 860 -700 {}
N 760 -500 920 -500 {}
N 760 -400 920 -400 {}
N 760 -200 860 -200 {}
N 760 0 920 0 {}
N 760 100 920 100 {}
N 760 300 860 300 {}
N 760 500 920 500 {}
N 860 -1340 860 -1200 {}
N 860 -1340 880 -1340 {}
N 860 -1200 860 -1060 {}
N 860 -1060 880 -1060 {}
N 860 -840 860 -700 {}
N 860 -840 880 -840 {}
N 860 -700 860 -560 {}
N 860 -560 880 -560 {}
N 860 -340 860 -200 {}
N 860 -340 880 -340 {}
N 860 -200 860 -60 {}
N 860 -60 880 -60 {}
N 860 160 860 300 {}
N 860 160 880 160 {}
N 860 300 860 440 {}
N 860 440 880 440 {}
N 920 -1400 920 -1370 {}
N 920 -1400 950 -1400 {}
N 920 -1340 950 -1340 {}
N 920 -1310 920 -1200 {}
N 920 -1200 920 -1090 {}
N 920 -1200 1100 -1200 {}
N 920 -1060 950 -1060 {}
N 920 -1030 920 -1000 {}
N 920 -1000 950 -1000 {}
N 920 -900 920 -870 {}
N 920 -900 950 -900 {}
N 920 -840 950 -840 {}
N 920 -810 920 -700 {}
N 920 -700 920 -590 {}
N 920 -700 990 -700 {}
N 920 -560 950 -560 {}
N 920 -530 920 -500 {}
N 920 -500 950 -500 {}
N 920 -400 920 -370 {}
N 920 -400 950 -400 {}
N 920 -340 950 -340 {}
N 920 -310 920 -200 {}
N 920 -200 920 -90 {}
N 920 -200 990 -200 {}
N 920 -60 950 -60 {}
N 920 -30 920 0 {}
N 920 0 950 0 {}
N 920 100 920 130 {}
N 920 100 950 100 {}
N 920 160 950 160 {}
N 920 190 920 300 {}
N 920 300 920 410 {}
N 920 300 1100 300 {}
N 920 440 950 440 {}
N 920 470 920 500 {}
N 920 500 950 500 {}
N 950 -1400 950 -1340 {}
N 950 -1400 1100 -1400 {}
N 950 -1060 950 -1000 {}
N 950 -1000 1100 -1000 {}
N 950 -900 950 -840 {}
N 950 -900 1120 -900 {}
N 950 -560 950 -500 {}
N 950 -500 1120 -500 {}
N 950 -400 950 -340 {}
N 950 -400 1120 -400 {}
N 950 -60 950 0 {}
N 950 0 1120 0 {}
N 950 100 950 160 {}
N 950 100 1100 100 {}
N 950 440 950 500 {}
N 950 500 1100 500 {}
N 990 -700 1060 -700 {}
N 990 -200 1060 -200 {}
N 1060 -840 1060 -700 {}
N 1060 -840 1080 -840 {}
N 1060 -700 1060 -560 {}
N 1060 -560 1080 -560 {}
N 1060 -340 1060 -200 {}
N 1060 -340 1080 -340 {}
N 1060 -200 1060 -60 {}
N 1060 -60 1080 -60 {}
N 1120 -900 1120 -870 {}
N 1120 -900 1150 -900 {}
N 1120 -840 1150 -840 {}
N 1120 -810 1120 -700 {}
N 1120 -700 1120 -590 {}
N 1120 -700 1300 -700 {}
N 1120 -560 1150 -560 {}
N 1120 -530 1120 -500 {}
N 1120 -500 1150 -500 {}
N 1120 -400 1120 -370 {}
N 1120 -400 1150 -400 {}
N 1120 -340 1150 -340 {}
N 1120 -310 1120 -200 {}
N 1120 -200 1120 -90 {}
N 1120 -200 1300 -200 {}
N 1120 -60 1150 -60 {}
N 1120 -30 1120 0 {}
N 1120 0 1150 0 {}
N 1150 -900 1150 -840 {}
N 1150 -560 1150 -500 {}
N 1150 -400 1150 -340 {}
N 1150 -60 1150 0 {}
N 1840 -1400 2020 -1400 {}
N 1840 -1150 2160 -1150 {}
N 1840 -1060 1980 -1060 {}
N 1840 -1000 2020 -1000 {}
N 1840 -900 2020 -900 {}
N 1840 -650 2160 -650 {}
N 1840 -560 1980 -560 {}
N 1840 -500 2020 -500 {}
N 1840 -400 2020 -400 {}
N 1840 -150 2160 -150 {}
N 1840 -60 1980 -60 {}
N 1840 0 2020 0 {}
N 1840 100 2020 100 {}
N 1840 350 2160 350 {}
N 1840 440 1980 440 {}
N 1840 500 2020 500 {}
N 1960 -1340 1960 -1200 {}
N 1960 -1340 1980 -1340 {}
N 1960 -1200 2220 -1200 {}
N 1960 -840 1960 -700 {}
N 1960 -840 1980 -840 {}
N 1960 -700 2220 -700 {}
N 1960 -340 1960 -200 {}
N 1960 -340 1980 -340 {}
N 1960 -200 2220 -200 {}
N 1960 160 1960 300 {}
N 1960 160 1980 160 {}
N 1960 300 2220 300 {}
N 2020 -1400 2020 -1370 {}
N 2020 -1400 2050 -1400 {}
N 2020 -1340 2050 -1340 {}
N 2020 -1310 2020 -1250 {}
N 2020 -1250 2020 -1090 {}
N 2020 -1250 2080 -1250 {}
N 2020 -1060 2050 -1060 {}
N 2020 -1030 2020 -1000 {}
N 2020 -1000 2050 -1000 {}
N 2020 -900 2020 -870 {}
N 2020 -900 2050 -900 {}
N 2020 -840 2050 -840 {}
N 2020 -810 2020 -750 {}
N 2020 -750 2020 -590 {}
N 2020 -750 2080 -750 {}
N 2020 -560 2050 -560 {}
N 2020 -530 2020 -500 {}
N 2020 -500 2050 -500 {}
N 2020 -400 2020 -370 {}
N 2020 -400 2050 -400 {}
N 2020 -340 2050 -340 {}
N 2020 -310 2020 -250 {}
N 2020 -250 2020 -90 {}
N 2020 -250 2080 -250 {}
N 2020 -60 2050 -60 {}
N 2020 -30 2020 0 {}
N 2020 0 2050 0 {}
N 2020 100 2020 130 {}
N 2020 100 2050 100 {}
N 2020 160 2050 160 {}
N 2020 190 2020 250 {}
N 2020 250 2020 410 {}
N 2020 250 2080 250 {}
N 2020 440 2050 440 {}
N 2020 470 2020 500 {}
N 2020 500 2050 500 {}
N 2050 -1400 2050 -1340 {}
N 2050 -1400 2220 -1400 {}
N 2050 -1060 2050 -1000 {}
N 2050 -1000 2220 -1000 {}
N 2050 -900 2050 -840 {}
N 2050 -900 2220 -900 {}
N 2050 -560 2050 -500 {}
N 2050 -500 2220 -500 {}
N 2050 -400 2050 -340 {}
N 2050 -400 2220 -400 {}
N 2050 -60 2050 0 {}
N 2050 0 2220 0 {}
N 2050 100 2050 160 {}
N 2050 100 2220 100 {}
N 2050 440 2050 500 {}
N 2050 500 2220 500 {}
N 2080 -1250 2140 -1250 {}
N 2080 -750 2140 -750 {}
N 2080 -250 2140 -250 {}
N 2080 250 2140 250 {}
N 2140 -1340 2140 -1250 {}
N 2140 -1340 2180 -1340 {}
N 2140 -840 2140 -750 {}
N 2140 -840 2180 -840 {}
N 2140 -340 2140 -250 {}
N 2140 -340 2180 -340 {}
N 2140 160 2140 250 {}
N 2140 160 2180 160 {}
N 2160 -1150 2160 -1060 {}
N 2160 -1060 2180 -1060 {}
N 2160 -650 2160 -560 {}
N 2160 -560 2180 -560 {}
N 2160 -150 2160 -60 {}
N 2160 -60 2180 -60 {}
N 2160 350 2160 440 {}
N 2160 440 2180 440 {}
N 2220 -1400 2220 -1370 {}
N 2220 -1400 2250 -1400 {}
N 2220 -1340 2250 -1340 {}
N 2220 -1310 2220 -1200 {}
N 2220 -1200 2220 -1090 {}
N 2220 -1200 2320 -1200 {}
N 2220 -1060 2250 -1060 {}
N 2220 -1030 2220 -1000 {}
N 2220 -1000 2250 -1000 {}
N 2220 -900 2220 -870 {}
N 2220 -900 2250 -900 {}
N 2220 -840 2250 -840 {}
N 2220 -810 2220 -700 {}
N 2220 -700 2220 -590 {}
N 2220 -700 2320 -700 {}
N 2220 -560 2250 -560 {}
N 2220 -530 2220 -500 {}
N 2220 -500 2250 -500 {}
N 2220 -400 2220 -370 {}
N 2220 -400 2250 -400 {}
N 2220 -340 2250 -340 {}
N 2220 -310 2220 -200 {}
N 2220 -200 2220 -90 {}
N 2220 -200 2320 -200 {}
N 2220 -60 2250 -60 {}
N 2220 -30 2220 0 {}
N 2220 0 2250 0 {}
N 2220 100 2220 130 {}
N 2220 100 2250 100 {}
N 2220 160 2250 160 {}
N 2220 190 2220 300 {}
N 2220 300 2220 410 {}
N 2220 300 2320 300 {}
N 2220 440 2250 440 {}
N 2220 470 2220 500 {}
N 2220 500 2250 500 {}
N 2250 -1400 2250 -1340 {}
N 2250 -1400 2320 -1400 {}
N 2250 -1060 2250 -1000 {}
N 2250 -1000 2320 -1000 {}
N 2250 -900 2250 -840 {}
N 2250 -900 2320 -900 {}
N 2250 -560 2250 -500 {}
N 2250 -500 2320 -500 {}
N 2250 -400 2250 -340 {}
N 2250 -400 2320 -400 {}
N 2250 -60 2250 0 {}
N 2250 0 2320 0 {}
N 2250 100 2250 160 {}
N 2250 100 2320 100 {}
N 2250 440 2250 500 {}
N 2250 500 2320 500 {}
N 2550 -1600 2640 -1600 {}
N 2640 -1600 2640 -1400 {}
N 2640 -1400 2820 -1400 {}
N 2640 -1200 2760 -1200 {}
N 2640 -1000 2820 -1000 {}
N 2640 -900 2820 -900 {}
N 2640 -700 2760 -700 {}
N 2640 -500 2820 -500 {}
N 2640 -400 2820 -400 {}
N 2640 -200 2760 -200 {}
N 2640 0 2820 0 {}
N 2640 100 2820 100 {}
N 2640 300 2760 300 {}
N 2640 500 2820 500 {}
N 2760 -1340 2760 -1200 {}
N 2760 -1340 2780 -1340 {}
N 2760 -1200 2760 -1060 {}
N 2760 -1060 2780 -1060 {}
N 2760 -840 2760 -700 {}
N 2760 -840 2780 -840 {}
N 2760 -700 2760 -560 {}
N 2760 -560 2780 -560 {}
N 2760 -340 2760 -200 {}
N 2760 -340 2780 -340 {}
N 2760 -200 2760 -60 {}
N 2760 -60 2780 -60 {}
N 2760 160 2760 300 {}
N 2760 160 2780 160 {}
N 2760 300 2760 440 {}
N 2760 440 2780 440 {}
N 2820 -1400 2820 -1370 {}
N 2820 -1400 2850 -1400 {}
N 2820 -1340 2850 -1340 {}
N 2820 -1310 2820 -1200 {}
N 2820 -1200 2820 -1090 {}
N 2820 -1200 2890 -1200 {}
N 2820 -1060 2850 -1060 {}
N 2820 -1030 2820 -1000 {}
N 2820 -1000 2850 -1000 {}
N 2820 -900 2820 -870 {}
N 2820 -900 2850 -900 {}
N 2820 -840 2850 -840 {}
N 2820 -810 2820 -700 {}
N 2820 -700 2820 -590 {}
N 2820 -700 2890 -700 {}
N 2820 -560 2850 -560 {}
N 2820 -530 2820 -500 {}
N 2820 -500 2850 -500 {}
N 2820 -400 2820 -370 {}
N 2820 -400 2850 -400 {}
N 2820 -340 2850 -340 {}
N 2820 -310 2820 -200 {}
N 2820 -200 2820 -90 {}
N 2820 -200 2890 -200 {}
N 2820 -60 2850 -60 {}
N 2820 -30 2820 0 {}
N 2820 0 2850 0 {}
N 2820 100 2820 130 {}
N 2820 100 2850 100 {}
N 2820 160 2850 160 {}
N 2820 190 2820 300 {}
N 2820 300 2820 410 {}
N 2820 300 2890 300 {}
N 2820 440 2850 440 {}
N 2820 470 2820 500 {}
N 2820 500 2850 500 {}
N 2850 -1400 2850 -1340 {}
N 2850 -1400 3020 -1400 {}
N 2850 -1060 2850 -1000 {}
N 2850 -1000 3020 -1000 {}
N 2850 -900 2850 -840 {}
N 2850 -900 3020 -900 {}
N 2850 -560 2850 -500 {}
N 2850 -500 3020 -500 {}
N 2850 -400 2850 -340 {}
N 2850 -400 3020 -400 {}
N 2850 -60 2850 0 {}
N 2850 0 3020 0 {}
N 2850 100 2850 160 {}
N 2850 100 3020 100 {}
N 2850 440 2850 500 {}
N 2850 500 3020 500 {}
N 2890 -1200 2960 -1200 {}
N 2890 -700 2960 -700 {}
N 2890 -200 2960 -200 {}
N 2890 300 2960 300 {}
N 2960 -1340 2960 -1200 {}
N 2960 -1340 2980 -1340 {}
N 2960 -1200 2960 -1060 {}
N 2960 -1060 2980 -1060 {}
N 2960 -840 2960 -700 {}
N 2960 -840 2980 -840 {}
N 2960 -700 2960 -560 {}
N 2960 -560 2980 -560 {}
N 2960 -340 2960 -200 {}
N 2960 -340 2980 -340 {}
N 2960 -200 2960 -60 {}
N 2960 -60 2980 -60 {}
N 2960 160 2960 300 {}
N 2960 160 2980 160 {}
N 2960 300 2960 440 {}
N 2960 440 2980 440 {}
N 3020 -1400 3020 -1370 {}
N 3020 -1400 3050 -1400 {}
N 3020 -1340 3050 -1340 {}
N 3020 -1310 3020 -1200 {}
N 3020 -1200 3020 -1090 {}
N 3020 -1200 3090 -1200 {}
N 3020 -1060 3050 -1060 {}
N 3020 -1030 3020 -1000 {}
N 3020 -1000 3050 -1000 {}
N 3020 -900 3020 -870 {}
N 3020 -900 3050 -900 {}
N 3020 -840 3050 -840 {}
N 3020 -810 3020 -700 {}
N 3020 -700 3020 -590 {}
N 3020 -700 3090 -700 {}
N 3020 -560 3050 -560 {}
N 3020 -530 3020 -500 {}
N 3020 -500 3050 -500 {}
N 3020 -400 3020 -370 {}
N 3020 -400 3050 -400 {}
N 3020 -340 3050 -340 {}
N 3020 -310 3020 -200 {}
N 3020 -200 3020 -90 {}
N 3020 -200 3090 -200 {}
N 3020 -60 3050 -60 {}
N 3020 -30 3020 0 {}
N 3020 0 3050 0 {}
N 3020 100 3020 130 {}
N 3020 100 3050 100 {}
N 3020 160 3050 160 {}
N 3020 190 3020 300 {}
N 3020 300 3020 410 {}
N 3020 300 3090 300 {}
N 3020 440 3050 440 {}
N 3020 470 3020 500 {}
N 3020 500 3050 500 {}
N 3050 -1400 3050 -1340 {}
N 3050 -1400 3220 -1400 {}
N 3050 -1060 3050 -1000 {}
N 3050 -1000 3220 -1000 {}
N 3050 -900 3050 -840 {}
N 3050 -900 3220 -900 {}
N 3050 -560 3050 -500 {}
N 3050 -500 3220 -500 {}
N 3050 -400 3050 -340 {}
N 3050 -400 3220 -400 {}
N 3050 -60 3050 0 {}
N 3050 0 3220 0 {}
N 3050 100 3050 160 {}
N 3050 100 3220 100 {}
N 3050 440 3050 500 {}
N 3050 500 3220 500 {}
N 3090 -1200 3160 -1200 {}
N 3090 -700 3160 -700 {}
N 3090 -200 3160 -200 {}
N 3090 300 3160 300 {}
N 3160 -1340 3160 -1200 {}
N 3160 -1340 3180 -1340 {}
N 3160 -1200 3160 -1060 {}
N 3160 -1060 3180 -1060 {}
N 3160 -840 3160 -700 {}
N 3160 -840 3180 -840 {}
N 3160 -700 3160 -560 {}
N 3160 -560 3180 -560 {}
N 3160 -340 3160 -200 {}
N 3160 -340 3180 -340 {}
N 3160 -200 3160 -60 {}
N 3160 -60 3180 -60 {}
N 3160 160 3160 300 {}
N 3160 160 3180 160 {}
N 3160 300 3160 440 {}
N 3160 440 3180 440 {}
N 3220 -1400 3220 -1370 {}
N 3220 -1400 3250 -1400 {}
N 3220 -1340 3250 -1340 {}
N 3220 -1310 3220 -1200 {}
N 3220 -1200 3220 -1090 {}
N 3220 -1200 3290 -1200 {}
N 3220 -1060 3250 -1060 {}
N 3220 -1030 3220 -1000 {}
N 3220 -1000 3250 -1000 {}
N 3220 -900 3220 -870 {}
N 3220 -900 3250 -900 {}
N 3220 -840 3250 -840 {}
N 3220 -810 3220 -700 {}
N 3220 -700 3220 -590 {}
N 3220 -700 3290 -700 {}
N 3220 -560 3250 -560 {}
N 3220 -530 3220 -500 {}
N 3220 -500 3250 -500 {}
N 3220 -400 3220 -370 {}
N 3220 -400 3250 -400 {}
N 3220 -340 3250 -340 {}
N 3220 -310 3220 -200 {}
N 3220 -200 3220 -90 {}
N 3220 -200 3290 -200 {}
N 3220 -60 3250 -60 {}
N 3220 -30 3220 0 {}
N 3220 0 3250 0 {}
N 3220 100 3220 130 {}
N 3220 100 3250 100 {}
N 3220 160 3250 160 {}
N 3220 190 3220 300 {}
N 3220 300 3220 410 {}
N 3220 300 3290 300 {}
N 3220 440 3250 440 {}
N 3220 470 3220 500 {}
N 3220 500 3250 500 {}
N 3250 -1400 3250 -1340 {}
N 3250 -1400 3420 -1400 {}
N 3250 -1060 3250 -1000 {}
N 3250 -1000 3420 -1000 {}
N 3250 -900 3250 -840 {}
N 3250 -900 3420 -900 {}
N 3250 -560 3250 -500 {}
N 3250 -500 3420 -500 {}
N 3250 -400 3250 -340 {}
N 3250 -400 3420 -400 {}
N 3250 -60 3250 0 {}
N 3250 0 3420 0 {}
N 3250 100 3250 160 {}
N 3250 100 3420 100 {}
N 3250 440 3250 500 {}
N 3250 500 3420 500 {}
N 3290 -1200 3360 -1200 {}
N 3290 -700 3360 -700 {}
N 3290 -200 3360 -200 {}
N 3290 300 3360 300 {}
N 3360 -1340 3360 -1200 {}
N 3360 -1340 3380 -1340 {}
N 3360 -1200 3360 -1060 {}
N 3360 -1060 3380 -1060 {}
N 3360 -840 3360 -700 {}
N 3360 -840 3380 -840 {}
N 3360 -700 3360 -560 {}
N 3360 -560 3380 -560 {}
N 3360 -340 3360 -200 {}
N 3360 -340 3380 -340 {}
N 3360 -200 3360 -60 {}
N 3360 -60 3380 -60 {}
N 3360 160 3360 300 {}
N 3360 160 3380 160 {}
N 3360 300 3360 440 {}
N 3360 440 3380 440 {}
N 3420 -1400 3420 -1370 {}
N 3420 -1400 3450 -1400 {}
N 3420 -1340 3450 -1340 {}
N 3420 -1310 3420 -1200 {}
N 3420 -1200 3420 -1090 {}
N 3420 -1200 3800 -1200 {}
N 3420 -1060 3450 -1060 {}
N 3420 -1030 3420 -1000 {}
N 3420 -1000 3450 -1000 {}
N 3420 -900 3420 -870 {}
N 3420 -900 3450 -900 {}
N 3420 -840 3450 -840 {}
N 3420 -810 3420 -700 {}
N 3420 -700 3420 -590 {}
N 3420 -700 3800 -700 {}
N 3420 -560 3450 -560 {}
N 3420 -530 3420 -500 {}
N 3420 -500 3450 -500 {}
N 3420 -400 3420 -370 {}
N 3420 -400 3450 -400 {}
N 3420 -340 3450 -340 {}
N 3420 -310 3420 -200 {}
N 3420 -200 3420 -90 {}
N 3420 -200 3800 -200 {}
N 3420 -60 3450 -60 {}
N 3420 -30 3420 0 {}
N 3420 0 3450 0 {}
N 3420 100 3420 130 {}
N 3420 100 3450 100 {}
N 3420 160 3450 160 {}
N 3420 190 3420 300 {}
N 3420 300 3420 410 {}
N 3420 300 3800 300 {}
N 3420 440 3450 440 {}
N 3420 470 3420 500 {}
N 3420 500 3450 500 {}
N 3450 -1400 3450 -1340 {}
N 3450 -1400 3700 -1400 {}
N 3450 -1060 3450 -1000 {}
N 3450 -1000 3700 -1000 {}
N 3450 -900 3450 -840 {}
N 3450 -900 3700 -900 {}
N 3450 -560 3450 -500 {}
N 3450 -500 3700 -500 {}
N 3450 -400 3450 -340 {}
N 3450 -400 3700 -400 {}
N 3450 -60 3450 0 {}
N 3450 0 3700 0 {}
N 3450 100 3450 160 {}
N 3450 100 3700 100 {}
N 3450 440 3450 500 {}
N 3450 500 3700 500 {}
N 3950 -1600 4040 -1600 {}
N 4000 -900 4220 -900 {}
N 4000 -500 4380 -500 {}
N 4000 100 4220 100 {}
N 4000 500 4380 500 {}
N 4040 -1600 4040 -1400 {}
N 4040 -1400 4220 -1400 {}
N 4040 -1150 4360 -1150 {}
N 4040 -1060 4180 -1060 {}
N 4040 -1000 4220 -1000 {}
N 4040 -400 4220 -400 {}
N 4040 -150 4360 -150 {}
N 4040 -60 4180 -60 {}
N 4040 0 4220 0 {}
N 4060 -720 4120 -720 {}
N 4060 -560 4120 -560 {}
N 4060 280 4120 280 {}
N 4060 440 4120 440 {}
N 4120 -720 4320 -720 {}
N 4120 -560 4160 -560 {}
N 4120 280 4320 280 {}
N 4120 440 4160 440 {}
N 4160 -1340 4160 -1200 {}
N 4160 -1340 4180 -1340 {}
N 4160 -1200 4420 -1200 {}
N 4160 -840 4160 -560 {}
N 4160 -840 4180 -840 {}
N 4160 -560 4340 -560 {}
N 4160 -340 4160 -200 {}
N 4160 -340 4180 -340 {}
N 4160 -200 4420 -200 {}
N 4160 160 4160 440 {}
N 4160 160 4180 160 {}
N 4160 440 4340 440 {}
N 4220 -1400 4220 -1370 {}
N 4220 -1400 4250 -1400 {}
N 4220 -1340 4250 -1340 {}
N 4220 -1310 4220 -1250 {}
N 4220 -1250 4220 -1090 {}
N 4220 -1250 4280 -1250 {}
N 4220 -1060 4250 -1060 {}
N 4220 -1030 4220 -1000 {}
N 4220 -1000 4250 -1000 {}
N 4220 -900 4220 -870 {}
N 4220 -900 4250 -900 {}
N 4220 -840 4250 -840 {}
N 4220 -810 4220 -750 {}
N 4220 -750 4380 -750 {}
N 4220 -400 4220 -370 {}
N 4220 -400 4250 -400 {}
N 4220 -340 4250 -340 {}
N 4220 -310 4220 -250 {}
N 4220 -250 4220 -90 {}
N 4220 -250 4280 -250 {}
N 4220 -60 4250 -60 {}
N 4220 -30 4220 0 {}
N 4220 0 4250 0 {}
N 4220 100 4220 130 {}
N 4220 100 4250 100 {}
N 4220 160 4250 160 {}
N 4220 190 4220 250 {}
N 4220 250 4380 250 {}
N 4250 -1400 4250 -1340 {}
N 4250 -1400 4420 -1400 {}
N 4250 -1060 4250 -1000 {}
N 4250 -1000 4420 -1000 {}
N 4250 -900 4250 -840 {}
N 4250 -900 4380 -900 {}
N 4250 -400 4250 -340 {}
N 4250 -400 4420 -400 {}
N 4250 -60 4250 0 {}
N 4250 0 4420 0 {}
N 4250 100 4250 160 {}
N 4250 100 4380 100 {}
N 4280 -1250 4340 -1250 {}
N 4280 -250 4340 -250 {}
N 4320 -840 4320 -720 {}
N 4320 -840 4340 -840 {}
N 4320 -720 4320 -650 {}
N 4320 -650 4340 -650 {}
N 4320 160 4320 280 {}
N 4320 160 4340 160 {}
N 4320 280 4320 350 {}
N 4320 350 4340 350 {}
N 4340 -1340 4340 -1250 {}
N 4340 -1340 4380 -1340 {}
N 4340 -340 4340 -250 {}
N 4340 -340 4380 -340 {}
N 4360 -1150 4360 -1060 {}
N 4360 -1060 4380 -1060 {}
N 4360 -150 4360 -60 {}
N 4360 -60 4380 -60 {}
N 4380 -900 4380 -870 {}
N 4380 -900 4410 -900 {}
N 4380 -840 4410 -840 {}
N 4380 -810 4380 -750 {}
N 4380 -750 4380 -680 {}
N 4380 -750 4500 -750 {}
N 4380 -650 4410 -650 {}
N 4380 -620 4380 -605 {}
N 4380 -605 4380 -590 {}
N 4380 -560 4410 -560 {}
N 4380 -530 4380 -500 {}
N 4380 -500 4410 -500 {}
N 4380 100 4380 130 {}
N 4380 100 4410 100 {}
N 4380 160 4410 160 {}
N 4380 190 4380 250 {}
N 4380 250 4380 320 {}
N 4380 250 4500 250 {}
N 4380 350 4410 350 {}
N 4380 380 4380 395 {}
N 4380 395 4380 410 {}
N 4380 440 4410 440 {}
N 4380 470 4380 500 {}
N 4380 500 4410 500 {}
N 4410 -900 4410 -840 {}
N 4410 -900 4620 -900 {}
N 4410 -650 4410 -560 {}
N 4410 -560 4410 -500 {}
N 4410 -500 4620 -500 {}
N 4410 100 4410 160 {}
N 4410 100 4620 100 {}
N 4410 350 4410 440 {}
N 4410 440 4410 500 {}
N 4410 500 4620 500 {}
N 4420 -1400 4420 -1370 {}
N 4420 -1400 4450 -1400 {}
N 4420 -1340 4450 -1340 {}
N 4420 -1310 4420 -1200 {}
N 4420 -1200 4420 -1090 {}
N 4420 -1200 4520 -1200 {}
N 4420 -1060 4450 -1060 {}
N 4420 -1030 4420 -1000 {}
N 4420 -1000 4450 -1000 {}
N 4420 -400 4420 -370 {}
N 4420 -400 4450 -400 {}
N 4420 -340 4450 -340 {}
N 4420 -310 4420 -200 {}
N 4420 -200 4420 -90 {}
N 4420 -200 4520 -200 {}
N 4420 -60 4450 -60 {}
N 4420 -30 4420 0 {}
N 4420 0 4450 0 {}
N 4450 -1400 4450 -1340 {}
N 4450 -1400 4520 -1400 {}
N 4450 -1060 4450 -1000 {}
N 4450 -1000 4520 -1000 {}
N 4450 -400 4450 -340 {}
N 4450 -400 4520 -400 {}
N 4450 -60 4450 0 {}
N 4450 0 4520 0 {}
N 4500 -750 4500 -725 {}
N 4500 -725 4500 -700 {}
N 4500 -700 4560 -700 {}
N 4500 250 4500 275 {}
N 4500 275 4500 300 {}
N 4500 300 4560 300 {}
N 4560 -840 4560 -700 {}
N 4560 -840 4580 -840 {}
N 4560 -700 4560 -560 {}
N 4560 -560 4580 -560 {}
N 4560 160 4560 300 {}
N 4560 160 4580 160 {}
N 4560 300 4560 440 {}
N 4560 440 4580 440 {}
N 4620 -900 4620 -870 {}
N 4620 -900 4650 -900 {}
N 4620 -840 4650 -840 {}
N 4620 -810 4620 -700 {}
N 4620 -700 4620 -590 {}
N 4620 -700 4690 -700 {}
N 4620 -560 4650 -560 {}
N 4620 -530 4620 -500 {}
N 4620 -500 4650 -500 {}
N 4620 100 4620 130 {}
N 4620 100 4650 100 {}
N 4620 160 4650 160 {}
N 4620 190 4620 300 {}
N 4620 300 4620 410 {}
N 4620 300 4690 300 {}
N 4620 440 4650 440 {}
N 4620 470 4620 500 {}
N 4620 500 4650 500 {}
N 4650 -900 4650 -840 {}
N 4650 -900 4820 -900 {}
N 4650 -560 4650 -500 {}
N 4650 -500 4820 -500 {}
N 4650 100 4650 160 {}
N 4650 100 4820 100 {}
N 4650 440 4650 500 {}
N 4650 500 4820 500 {}
N 4690 -700 4760 -700 {}
N 4690 300 4760 300 {}
N 4760 -840 4760 -700 {}
N 4760 -840 4780 -840 {}
N 4760 -700 4760 -560 {}
N 4760 -560 4780 -560 {}
N 4760 160 4760 300 {}
N 4760 160 4780 160 {}
N 4760 300 4760 440 {}
N 4760 440 4780 440 {}
N 4820 -900 4820 -870 {}
N 4820 -900 4850 -900 {}
N 4820 -840 4850 -840 {}
N 4820 -810 4820 -700 {}
N 4820 -700 4820 -590 {}
N 4820 -700 5300 -700 {}
N 4820 -560 4850 -560 {}
N 4820 -530 4820 -500 {}
N 4820 -500 4850 -500 {}
N 4820 100 4820 130 {}
N 4820 100 4850 100 {}
N 4820 160 4850 160 {}
N 4820 190 4820 300 {}
N 4820 300 4820 410 {}
N 4820 300 5300 300 {}
N 4820 440 4850 440 {}
N 4820 470 4820 500 {}
N 4820 500 4850 500 {}
N 4850 -900 4850 -840 {}
N 4850 -900 5200 -900 {}
N 4850 -560 4850 -500 {}
N 4850 -500 5200 -500 {}
N 4850 100 4850 160 {}
N 4850 100 5200 100 {}
N 4850 440 4850 500 {}
N 4850 500 5200 500 {}
C {devices/lab_pin.sym} -1000 -900 0 0 {name=l1 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -1000 -500 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -900 -840 0 0 {name=Mclkgp L=0.15 W=1 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {sky130_fd_pr/pfet_01v8.sym} -740 -840 0 0 {name=Mclkbp L=0.15 W=1 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {sky130_fd_pr/nfet_01v8.sym} -740 -650 0 0 {name=Mclkbn L=0.15 W=1 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {sky130_fd_pr/nfet_01v8.sym} -740 -560 0 0 {name=Mclkgn L=0.15 W=1 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_wire.sym} -720 -605 0 0 {name=l3 sig_type=std_logic lab=clk_s}
C {devices/lab_pin.sym} -600 -750 0 1 {name=l4 sig_type=std_logic lab=clkb}
T {input buffers on VDDL} -980 -1000 0 0 0.2 0.2 {}
T {clkb is a nand with en, so the input stage stops switching while off} -980 -970 0 0 0.2 0.2 {}
T {1/0.15: as the inverter's pmos} -1000 -890 0 0 0.15 0.15 {}
T {1/0.15: two in series pull clkb} -670 -670 0 0 0.15 0.15 {}
T {down as fast as one of 0.5} -670 -650 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -1000 -400 0 0 {name=l5 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -1000 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -860 -340 0 0 {name=Menbp L=0.15 W=1 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {sky130_fd_pr/nfet_01v8.sym} -860 -60 0 0 {name=Menbn L=0.15 W=1 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} -700 -200 0 1 {name=l7 sig_type=std_logic lab=enb}
T {1/0.15: light input load} -790 -380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -200 -1400 0 0 {name=l8 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -200 -1000 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1060 0 0 {name=Mnor4a L=0.15 W=0.5 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {sky130_fd_pr/nfet_01v8.sym} 120 -1060 0 0 {name=Mnor5a L=0.15 W=0.5 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {sky130_fd_pr/nfet_01v8.sym} 240 -1060 0 0 {name=Mnor6a L=0.15 W=0.5 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1340 0 0 {name=Mnor1a L=0.15 W=2 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1250 0 0 {name=Mnor2a L=0.15 W=2 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1160 0 0 {name=Mnor3a L=0.15 W=2 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_wire.sym} 420 -1295 0 0 {name=l10 sig_type=std_logic lab=m1a}
C {devices/lab_wire.sym} 420 -1205 0 0 {name=l11 sig_type=std_logic lab=m2a}
C {devices/lab_pin.sym} -200 -1340 0 0 {name=l12 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} -200 -1250 0 0 {name=l13 sig_type=std_logic lab=delb}
C {devices/lab_pin.sym} -200 -1160 0 0 {name=l14 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 560 -1110 0 1 {name=l15 sig_type=std_logic lab=phia}
T {2/0.15: three in series} 470 -1360 0 0 0.15 0.15 {}
T {0.5/0.15: one of three pulls down} -60 -980 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -200 100 0 0 {name=l16 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -200 500 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=Mnor4b L=0.15 W=0.5 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {sky130_fd_pr/nfet_01v8.sym} 120 440 0 0 {name=Mnor5b L=0.15 W=0.5 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {sky130_fd_pr/nfet_01v8.sym} 240 440 0 0 {name=Mnor6b L=0.15 W=0.5 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {sky130_fd_pr/pfet_01v8.sym} 400 160 0 0 {name=Mnor1b L=0.15 W=2 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {sky130_fd_pr/pfet_01v8.sym} 400 250 0 0 {name=Mnor2b L=0.15 W=2 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {sky130_fd_pr/pfet_01v8.sym} 400 340 0 0 {name=Mnor3b L=0.15 W=2 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {devices/lab_wire.sym} 420 205 0 0 {name=l18 sig_type=std_logic lab=m1b}
C {devices/lab_wire.sym} 420 295 0 0 {name=l19 sig_type=std_logic lab=m2b}
C {devices/lab_pin.sym} -200 160 0 0 {name=l20 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -200 250 0 0 {name=l21 sig_type=std_logic lab=dela}
C {devices/lab_pin.sym} -200 340 0 0 {name=l22 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 560 390 0 1 {name=l23 sig_type=std_logic lab=phib}
T {2/0.15: three in series} 470 140 0 0 0.15 0.15 {}
T {0.5/0.15: one of three pulls down} -60 520 0 0 0.15 0.15 {}
T {non-overlap latch, a while clk high} -150 -1500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 -900 0 0 {name=l24 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 760 -500 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 -700 0 0 {name=l26 sig_type=std_logic lab=phia}
C {sky130_fd_pr/pfet_01v8.sym} 900 -840 0 0 {name=Mdly1pa L=0.2 W=0.42 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {sky130_fd_pr/nfet_01v8.sym} 900 -560 0 0 {name=Mdly1na L=0.15 W=0.42 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -840 0 0 {name=Mdly2pa L=0.65 W=3 nf=2 mult=1 spiceprefix=X model=pfet_01v8}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -560 0 0 {name=Mdly2na L=0.65 W=3 nf=2 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_wire.sym} 990 -700 0 0 {name=l27 sig_type=std_logic lab=phian}
C {devices/lab_pin.sym} 1300 -700 0 1 {name=l30 sig_type=std_logic lab=dela}
T {0.42/0.2 pull-up into the 3/0.65 gates sets the gap} 800 -480 0 0 0.15 0.15 {}
T {0.42/0.15 pull-down: light load on phia} 800 -460 0 0 0.15 0.15 {}
T {3/0.65 in 2: strong on the long dela wire, so its edges overshoot less} 800 -440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 760 -400 0 0 {name=l31 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 760 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 -200 0 0 {name=l33 sig_type=std_logic lab=phib}
C {sky130_fd_pr/pfet_01v8.sym} 900 -340 0 0 {name=Mdly1pb L=0.2 W=0.42 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {sky130_fd_pr/nfet_01v8.sym} 900 -60 0 0 {name=Mdly1nb L=0.15 W=0.42 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -340 0 0 {name=Mdly2pb L=0.65 W=3 nf=2 mult=1 spiceprefix=X model=pfet_01v8}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -60 0 0 {name=Mdly2nb L=0.65 W=3 nf=2 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_wire.sym} 990 -200 0 0 {name=l34 sig_type=std_logic lab=phibn}
C {devices/lab_pin.sym} 1300 -200 0 1 {name=l37 sig_type=std_logic lab=delb}
T {0.42/0.2 pull-up into the 3/0.65 gates sets the gap} 800 20 0 0 0.15 0.15 {}
T {0.42/0.15 pull-down: light load on phib} 800 40 0 0 0.15 0.15 {}
T {3/0.65 in 2: strong on the long delb wire, so its edges overshoot less} 800 60 0 0 0.15 0.15 {}
T {gap delay, two inverters} 760 -1000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 -1400 0 0 {name=l38 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 760 -1000 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -1340 0 0 {name=Moffpa L=0.15 W=2 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1060 0 0 {name=Moffna L=0.15 W=1 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 760 -1200 0 0 {name=l40 sig_type=std_logic lab=phia}
C {devices/lab_pin.sym} 1100 -1200 0 1 {name=l41 sig_type=std_logic lab=offa}
T {2/0.15, 1/0.15: fast full swing on Mlsn2} 960 -1380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 760 100 0 0 {name=l42 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 760 500 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 160 0 0 {name=Moffpb L=0.15 W=2 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {sky130_fd_pr/nfet_01v8.sym} 900 440 0 0 {name=Moffnb L=0.15 W=1 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 760 300 0 0 {name=l44 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 1100 300 0 1 {name=l45 sig_type=std_logic lab=offb}
T {2/0.15, 1/0.15: fast full swing on Mlsn2} 960 120 0 0 0.15 0.15 {}
T {shifter pull-downs: own inverter for Mlsn2, because a slow gate from the gap chain} 700 -1490 0 0 0.15 0.15 {}
T {let the phases overlap at ss_cold} 700 -1465 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1840 -1400 0 0 {name=l46 sig_type=std_logic lab=vclk}
C {devices/lab_pin.sym} 1840 -1000 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -1340 0 0 {name=Mlsp1a L=0.5 W=3 nf=1 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -1340 0 0 {name=Mlsp2a L=0.5 W=3 nf=1 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 -1060 0 0 {name=Mlsn1a L=0.5 W=10 nf=2 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 -1060 0 0 {name=Mlsn2a L=0.5 W=10 nf=2 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_wire.sym} 2080 -1250 0 0 {name=l48 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1840 -1060 0 0 {name=l49 sig_type=std_logic lab=phia}
C {devices/lab_pin.sym} 1840 -1150 0 0 {name=l50 sig_type=std_logic lab=offa}
C {devices/lab_pin.sym} 2320 -1200 0 1 {name=l51 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 1840 -900 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 -500 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -840 0 0 {name=Mlsp1ua L=0.5 W=3 nf=1 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -840 0 0 {name=Mlsp2ua L=0.5 W=3 nf=1 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 -560 0 0 {name=Mlsn1ua L=0.5 W=10 nf=2 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 -560 0 0 {name=Mlsn2ua L=0.5 W=10 nf=2 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_wire.sym} 2080 -750 0 0 {name=l54 sig_type=std_logic lab=ua}
C {devices/lab_pin.sym} 1840 -560 0 0 {name=l55 sig_type=std_logic lab=phia}
C {devices/lab_pin.sym} 1840 -650 0 0 {name=l56 sig_type=std_logic lab=offa}
C {devices/lab_pin.sym} 2320 -700 0 1 {name=l57 sig_type=std_logic lab=za}
C {devices/lab_pin.sym} 1840 -400 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -340 0 0 {name=Mlsp1ub L=0.5 W=3 nf=1 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -340 0 0 {name=Mlsp2ub L=0.5 W=3 nf=1 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 -60 0 0 {name=Mlsn1ub L=0.5 W=10 nf=2 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 -60 0 0 {name=Mlsn2ub L=0.5 W=10 nf=2 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_wire.sym} 2080 -250 0 0 {name=l60 sig_type=std_logic lab=ub}
C {devices/lab_pin.sym} 1840 -60 0 0 {name=l61 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 1840 -150 0 0 {name=l62 sig_type=std_logic lab=offb}
C {devices/lab_pin.sym} 2320 -200 0 1 {name=l63 sig_type=std_logic lab=zb}
C {devices/lab_pin.sym} 1840 100 0 0 {name=l64 sig_type=std_logic lab=vclk}
C {devices/lab_pin.sym} 1840 500 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 160 0 0 {name=Mlsp1b L=0.5 W=3 nf=1 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 160 0 0 {name=Mlsp2b L=0.5 W=3 nf=1 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 440 0 0 {name=Mlsn1b L=0.5 W=10 nf=2 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 440 0 0 {name=Mlsn2b L=0.5 W=10 nf=2 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_wire.sym} 2080 250 0 0 {name=l66 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1840 440 0 0 {name=l67 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 1840 350 0 0 {name=l68 sig_type=std_logic lab=offb}
C {devices/lab_pin.sym} 2320 300 0 1 {name=l69 sig_type=std_logic lab=yb}
T {level shifters, vclk pair then VDD pair} 1800 -1500 0 0 0.2 0.2 {}
T {10/0.5 in 2 fingers: beats the latch at vddl 1.62 V} 1840 -980 0 0 0.15 0.15 {}
T {3/0.5: latch, fast rise at vclk 1.35 V} 2060 -1420 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2640 -1400 0 0 {name=l70 sig_type=std_logic lab=vclk}
C {devices/lab_pin.sym} 2640 -1000 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2640 -1200 0 0 {name=l72 sig_type=std_logic lab=ya}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -1340 0 0 {name=Mdrv1pa1 L=0.5 W=12 nf=3 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 -1060 0 0 {name=Mdrv1na1 L=0.5 W=4 nf=1 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
T {12/0.5 in 3, 4/0.5} 2860 -1460 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 -1340 0 0 {name=Mdrv2pa1 L=0.5 W=45 nf=3 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 -1060 0 0 {name=Mdrv2na1 L=0.5 W=15 nf=1 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_wire.sym} 2890 -1200 0 0 {name=l73 sig_type=std_logic lab=d1a1}
T {45/0.5 in 3, 15/0.5: x4} 3060 -1440 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 -1340 0 0 {name=Mdrv3pa1 L=0.5 W=180 nf=9 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 -1060 0 0 {name=Mdrv3na1 L=0.5 W=60 nf=3 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_wire.sym} 3090 -1200 0 0 {name=l74 sig_type=std_logic lab=d2a1}
T {180/0.5 in 9, 60/0.5 in 3: x4} 3260 -1460 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 -1340 0 0 {name=Mdrv4pa1 L=0.5 W=720 nf=36 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3400 -1060 0 0 {name=Mdrv4na1 L=0.5 W=240 nf=12 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_wire.sym} 3290 -1200 0 0 {name=l75 sig_type=std_logic lab=d3a1}
T {720/0.5 in 36, 240/0.5 in 12: x4, under 200 ohm at vclk 1.35 V} 3460 -1440 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 2640 -900 0 0 {name=l76 sig_type=std_logic lab=vclk}
C {devices/lab_pin.sym} 2640 -500 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2640 -700 0 0 {name=l78 sig_type=std_logic lab=yb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -840 0 0 {name=Mdrv1pb1 L=0.5 W=12 nf=3 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 -560 0 0 {name=Mdrv1nb1 L=0.5 W=4 nf=1 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 -840 0 0 {name=Mdrv2pb1 L=0.5 W=45 nf=3 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 -560 0 0 {name=Mdrv2nb1 L=0.5 W=15 nf=1 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_wire.sym} 2890 -700 0 0 {name=l79 sig_type=std_logic lab=d1b1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 -840 0 0 {name=Mdrv3pb1 L=0.5 W=180 nf=9 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 -560 0 0 {name=Mdrv3nb1 L=0.5 W=60 nf=3 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_wire.sym} 3090 -700 0 0 {name=l80 sig_type=std_logic lab=d2b1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 -840 0 0 {name=Mdrv4pb1 L=0.5 W=720 nf=36 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3400 -560 0 0 {name=Mdrv4nb1 L=0.5 W=240 nf=12 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_wire.sym} 3290 -700 0 0 {name=l81 sig_type=std_logic lab=d3b1}
C {devices/lab_pin.sym} 2640 -400 0 0 {name=l82 sig_type=std_logic lab=vclk}
C {devices/lab_pin.sym} 2640 0 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2640 -200 0 0 {name=l84 sig_type=std_logic lab=yb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -340 0 0 {name=Mdrv1pa2 L=0.5 W=12 nf=3 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 -60 0 0 {name=Mdrv1na2 L=0.5 W=4 nf=1 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 -340 0 0 {name=Mdrv2pa2 L=0.5 W=45 nf=3 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 -60 0 0 {name=Mdrv2na2 L=0.5 W=15 nf=1 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_wire.sym} 2890 -200 0 0 {name=l85 sig_type=std_logic lab=d1a2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 -340 0 0 {name=Mdrv3pa2 L=0.5 W=180 nf=9 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 -60 0 0 {name=Mdrv3na2 L=0.5 W=60 nf=3 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_wire.sym} 3090 -200 0 0 {name=l86 sig_type=std_logic lab=d2a2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 -340 0 0 {name=Mdrv4pa2 L=0.5 W=720 nf=36 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3400 -60 0 0 {name=Mdrv4na2 L=0.5 W=240 nf=12 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_wire.sym} 3290 -200 0 0 {name=l87 sig_type=std_logic lab=d3a2}
C {devices/lab_pin.sym} 2640 100 0 0 {name=l88 sig_type=std_logic lab=vclk}
C {devices/lab_pin.sym} 2640 500 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2640 300 0 0 {name=l90 sig_type=std_logic lab=ya}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 160 0 0 {name=Mdrv1pb2 L=0.5 W=12 nf=3 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 440 0 0 {name=Mdrv1nb2 L=0.5 W=4 nf=1 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 160 0 0 {name=Mdrv2pb2 L=0.5 W=45 nf=3 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 440 0 0 {name=Mdrv2nb2 L=0.5 W=15 nf=1 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_wire.sym} 2890 300 0 0 {name=l91 sig_type=std_logic lab=d1b2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 160 0 0 {name=Mdrv3pb2 L=0.5 W=180 nf=9 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 440 0 0 {name=Mdrv3nb2 L=0.5 W=60 nf=3 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_wire.sym} 3090 300 0 0 {name=l92 sig_type=std_logic lab=d2b2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 160 0 0 {name=Mdrv4pb2 L=0.5 W=720 nf=36 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3400 440 0 0 {name=Mdrv4nb2 L=0.5 W=240 nf=12 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_wire.sym} 3290 300 0 0 {name=l93 sig_type=std_logic lab=d3b2}
T {flying-capacitor drivers, x4 taper} 2700 -1560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4040 -1400 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4040 -1000 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4200 -1340 0 0 {name=Msense_p1a L=1 W=0.5 nf=1 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4400 -1340 0 0 {name=Msense_p2a L=1 W=0.5 nf=1 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 -1060 0 0 {name=Msense_n1a L=0.5 W=8 nf=2 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4400 -1060 0 0 {name=Msense_n2a L=0.5 W=8 nf=2 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_wire.sym} 4280 -1250 0 0 {name=l96 sig_type=std_logic lab=sxa}
C {devices/lab_pin.sym} 4040 -1060 0 0 {name=l97 sig_type=std_logic lab=fa1}
C {devices/lab_pin.sym} 4040 -1150 0 0 {name=l98 sig_type=std_logic lab=d3a1}
C {devices/lab_wire.sym} 4520 -1200 0 0 {name=l99 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 4000 -900 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4000 -500 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4200 -840 0 0 {name=Mgate_psa L=0.5 W=2 nf=1 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4360 -840 0 0 {name=Mgate_pza L=0.5 W=2 nf=1 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4360 -650 0 0 {name=Mgate_n1a L=0.5 W=2 nf=1 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4360 -560 0 0 {name=Mgate_n2a L=0.5 W=2 nf=1 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_wire.sym} 4380 -605 0 0 {name=l102 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 4060 -720 0 0 {name=l103 sig_type=std_logic lab=za}
C {devices/lab_pin.sym} 4060 -560 0 0 {name=l104 sig_type=std_logic lab=sa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4600 -840 0 0 {name=Mbst1pa L=0.5 W=4 nf=1 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4600 -560 0 0 {name=Mbst1na L=0.5 W=2 nf=1 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4800 -840 0 0 {name=Mbst2pa L=0.5 W=16 nf=4 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4800 -560 0 0 {name=Mbst2na L=0.5 W=8 nf=2 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_wire.sym} 4500 -725 0 0 {name=l105 sig_type=std_logic lab=na}
C {devices/lab_wire.sym} 4690 -700 0 0 {name=l106 sig_type=std_logic lab=e1a}
C {devices/lab_pin.sym} 4040 -400 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4040 0 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4200 -340 0 0 {name=Msense_p1b L=1 W=0.5 nf=1 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4400 -340 0 0 {name=Msense_p2b L=1 W=0.5 nf=1 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 -60 0 0 {name=Msense_n1b L=0.5 W=8 nf=2 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4400 -60 0 0 {name=Msense_n2b L=0.5 W=8 nf=2 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_wire.sym} 4280 -250 0 0 {name=l109 sig_type=std_logic lab=sxb}
C {devices/lab_pin.sym} 4040 -60 0 0 {name=l110 sig_type=std_logic lab=fb1}
C {devices/lab_pin.sym} 4040 -150 0 0 {name=l111 sig_type=std_logic lab=d3b1}
C {devices/lab_wire.sym} 4520 -200 0 0 {name=l112 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 4000 100 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4000 500 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4200 160 0 0 {name=Mgate_psb L=0.5 W=2 nf=1 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4360 160 0 0 {name=Mgate_pzb L=0.5 W=2 nf=1 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4360 350 0 0 {name=Mgate_n1b L=0.5 W=2 nf=1 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4360 440 0 0 {name=Mgate_n2b L=0.5 W=2 nf=1 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_wire.sym} 4380 395 0 0 {name=l115 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 4060 280 0 0 {name=l116 sig_type=std_logic lab=zb}
C {devices/lab_pin.sym} 4060 440 0 0 {name=l117 sig_type=std_logic lab=sb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4600 160 0 0 {name=Mbst1pb L=0.5 W=4 nf=1 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4600 440 0 0 {name=Mbst1nb L=0.5 W=2 nf=1 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4800 160 0 0 {name=Mbst2pb L=0.5 W=16 nf=4 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4800 440 0 0 {name=Mbst2nb L=0.5 W=8 nf=2 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_wire.sym} 4500 275 0 0 {name=l118 sig_type=std_logic lab=nb}
C {devices/lab_wire.sym} 4690 300 0 0 {name=l119 sig_type=std_logic lab=e1b}
T {boost phases, active low inside fa1 and fb1 high} 3950 -1560 0 0 0.2 0.2 {}
T {8/0.5 in 2: beats the latch from vclk 1.35 V} 4040 -980 0 0 0.15 0.15 {}
T {0.5/1: weak sense latch on VDD} 4260 -1420 0 0 0.15 0.15 {}
T {2/0.5: nand of phase and sensed phase} 4100 -930 0 0 0.15 0.15 {}
T {4/0.5, 2/0.5: predriver} 4600 -930 0 0 0.15 0.15 {}
T {16/0.5 in 4, 8/0.5 in 2: 1 pF boost capacitors} 4780 -910 0 0 0.15 0.15 {}
