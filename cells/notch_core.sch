v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FOLLOWER AND C1} -560 -520 0 0 0.4 0.4 {layer=4}
T {C2 AND FREQUENCY BANK} 280 -520 0 0 0.4 0.4 {layer=4}
T {Q DAC} 1300 -520 0 0 0.4 0.4 {layer=4}
T {F INVERTERS AND DAC REFERENCE} 2400 -520 0 0 0.4 0.4 {layer=4}
T {All MIM units are 13.5 x 13.5 um cap_mim_m3_1, one instance each,
top plate (c0) first. The layout draws exactly these units.} -560 -480 0 0 0.25 0.25 {}
T {Mf, source follower with its drain on VDD.
R_neg = gm_f*Lf/(C1 + C2) cancels part of the loss of Lf.
Twelve 5 um fingers} 240 -290 0 0 0.25 0.25 {}
T {C1, 14 units gate to source (5.1 pF).
Top plates on G, bottom plates on S} -480 90 0 0 0.25 0.25 {}
T {C2, 2 fixed units
to VSS} 195 560 0 0 0.25 0.25 {}
T {Bit 0, 2 units} 410 270 0 0 0.25 0.25 {}
T {Bit 1, 4 units} 590 270 0 0 0.25 0.25 {}
T {Bit 2, 8 units} 850 270 0 0 0.25 0.25 {}
T {Bank switches, 40 um fingers, widths
scaled with the bit. About 6 ohm against
150 ohm of bit 0 at 1.44 GHz (Q near 24)} 540 600 0 0 0.25 0.25 {}
T {Base leg, 14 unit fingers.
About 0.24 mA at code 0,
so Mf stays biased} 1300 -140 0 0 0.25 0.25 {}
T {Q legs, 5/10/20/40 unit fingers of
W = 4, L = 0.5 (about 86 uA per LSB
at tt, F = 4). The series switches
sit between the legs and S, 2.5 um of
switch per leg finger, so each drops
a few mV and keeps its leg saturated} 1560 -140 0 0 0.25 0.25 {}
T {FBk = not Fk. Minimum size, they
drive only the reference leg switches} 2960 -170 0 0 0.25 0.25 {}
T {Reference diode, 11 units of W = 1, L = 0.5} 3100 830 0 0 0.25 0.25 {}
T {Legs of 2, 4 and 8 units, each on while its
F bit is low. The reference shrinks as C2 grows,
so gm_f follows C1 + C2} 2540 830 0 0 0.25 0.25 {}
N -600 -400 180 -400 {lab=VDD}
N 180 -400 2480 -400 {lab=VDD}
N 2480 -400 2680 -400 {lab=VDD}
N 2680 -400 2880 -400 {lab=VDD}
N -600 -150 -480 -150 {lab=G}
N -480 -150 -440 -150 {lab=G}
N -440 -150 -400 -150 {lab=G}
N -400 -150 -360 -150 {lab=G}
N -360 -150 -320 -150 {lab=G}
N -320 -150 -280 -150 {lab=G}
N -280 -150 -240 -150 {lab=G}
N -240 -150 -200 -150 {lab=G}
N -200 -150 -160 -150 {lab=G}
N -160 -150 -120 -150 {lab=G}
N -120 -150 -80 -150 {lab=G}
N -80 -150 -40 -150 {lab=G}
N -40 -150 0 -150 {lab=G}
N 0 -150 40 -150 {lab=G}
N 40 -150 140 -150 {lab=G}
N -480 -150 -480 -80 {lab=G}
N -440 -150 -440 -80 {lab=G}
N -400 -150 -400 -80 {lab=G}
N -360 -150 -360 -80 {lab=G}
N -320 -150 -320 -80 {lab=G}
N -280 -150 -280 -80 {lab=G}
N -240 -150 -240 -80 {lab=G}
N -200 -150 -200 -80 {lab=G}
N -160 -150 -160 -80 {lab=G}
N -120 -150 -120 -80 {lab=G}
N -80 -150 -80 -80 {lab=G}
N -40 -150 -40 -80 {lab=G}
N 0 -150 0 -80 {lab=G}
N 40 -150 40 -80 {lab=G}
N -480 -20 -480 50 {lab=S}
N -440 -20 -440 50 {lab=S}
N -400 -20 -400 50 {lab=S}
N -360 -20 -360 50 {lab=S}
N -320 -20 -320 50 {lab=S}
N -280 -20 -280 50 {lab=S}
N -240 -20 -240 50 {lab=S}
N -200 -20 -200 50 {lab=S}
N -160 -20 -160 50 {lab=S}
N -120 -20 -120 50 {lab=S}
N -80 -20 -80 50 {lab=S}
N -40 -20 -40 50 {lab=S}
N 0 -20 0 50 {lab=S}
N 40 -20 40 50 {lab=S}
N -480 50 -440 50 {lab=S}
N -440 50 -400 50 {lab=S}
N -400 50 -360 50 {lab=S}
N -360 50 -320 50 {lab=S}
N -320 50 -280 50 {lab=S}
N -280 50 -240 50 {lab=S}
N -240 50 -200 50 {lab=S}
N -200 50 -160 50 {lab=S}
N -160 50 -120 50 {lab=S}
N -120 50 -80 50 {lab=S}
N -80 50 -40 50 {lab=S}
N -40 50 0 50 {lab=S}
N 0 50 40 50 {lab=S}
N 40 50 180 50 {lab=S}
N 180 50 300 50 {lab=S}
N 300 50 340 50 {lab=S}
N 340 50 420 50 {lab=S}
N 420 50 460 50 {lab=S}
N 460 50 600 50 {lab=S}
N 600 50 640 50 {lab=S}
N 640 50 680 50 {lab=S}
N 680 50 720 50 {lab=S}
N 720 50 860 50 {lab=S}
N 860 50 900 50 {lab=S}
N 900 50 940 50 {lab=S}
N 940 50 980 50 {lab=S}
N 980 50 1020 50 {lab=S}
N 1020 50 1060 50 {lab=S}
N 1060 50 1100 50 {lab=S}
N 1100 50 1140 50 {lab=S}
N 1140 50 1340 50 {lab=S}
N 1340 50 1540 50 {lab=S}
N 1540 50 1760 50 {lab=S}
N 1760 50 1980 50 {lab=S}
N 1980 50 2200 50 {lab=S}
N 2200 50 2260 50 {lab=S}
N 180 -180 180 -400 {lab=VDD}
N 180 -120 180 50 {lab=S}
N 180 -150 220 -150 {lab=VSS}
N 300 50 300 120 {lab=S}
N 340 50 340 120 {lab=S}
N 300 180 300 800 {lab=VSS}
N 340 180 340 800 {lab=VSS}
N 420 50 420 120 {lab=S}
N 460 50 460 120 {lab=S}
N 420 180 420 260 {lab=NB0}
N 460 180 460 260 {lab=NB0}
N 420 260 460 260 {lab=NB0}
N 460 260 500 260 {lab=NB0}
N 500 260 500 330 {lab=NB0}
N 500 390 500 800 {lab=VSS}
N 440 360 460 360 {lab=F0}
N 500 360 540 360 {lab=VSS}
N 600 50 600 120 {lab=S}
N 640 50 640 120 {lab=S}
N 680 50 680 120 {lab=S}
N 720 50 720 120 {lab=S}
N 600 180 600 260 {lab=NB1}
N 640 180 640 260 {lab=NB1}
N 680 180 680 260 {lab=NB1}
N 720 180 720 260 {lab=NB1}
N 600 260 640 260 {lab=NB1}
N 640 260 680 260 {lab=NB1}
N 680 260 720 260 {lab=NB1}
N 720 260 760 260 {lab=NB1}
N 760 260 760 330 {lab=NB1}
N 760 390 760 800 {lab=VSS}
N 700 360 720 360 {lab=F1}
N 760 360 800 360 {lab=VSS}
N 860 50 860 120 {lab=S}
N 900 50 900 120 {lab=S}
N 940 50 940 120 {lab=S}
N 980 50 980 120 {lab=S}
N 1020 50 1020 120 {lab=S}
N 1060 50 1060 120 {lab=S}
N 1100 50 1100 120 {lab=S}
N 1140 50 1140 120 {lab=S}
N 860 180 860 260 {lab=NB2}
N 900 180 900 260 {lab=NB2}
N 940 180 940 260 {lab=NB2}
N 980 180 980 260 {lab=NB2}
N 1020 180 1020 260 {lab=NB2}
N 1060 180 1060 260 {lab=NB2}
N 1100 180 1100 260 {lab=NB2}
N 1140 180 1140 260 {lab=NB2}
N 860 260 900 260 {lab=NB2}
N 900 260 940 260 {lab=NB2}
N 940 260 980 260 {lab=NB2}
N 980 260 1020 260 {lab=NB2}
N 1020 260 1060 260 {lab=NB2}
N 1060 260 1100 260 {lab=NB2}
N 1100 260 1140 260 {lab=NB2}
N 1140 260 1180 260 {lab=NB2}
N 1180 260 1180 330 {lab=NB2}
N 1180 390 1180 800 {lab=VSS}
N 1120 360 1140 360 {lab=F2}
N 1180 360 1220 360 {lab=VSS}
N 1340 50 1340 420 {lab=S}
N 1340 480 1340 800 {lab=VSS}
N 1280 450 1300 450 {lab=IQ}
N 1340 450 1380 450 {lab=VSS}
N 1540 50 1540 220 {lab=S}
N 1480 250 1500 250 {lab=Q0}
N 1540 250 1580 250 {lab=VSS}
N 1540 280 1540 350 {lab=NQ0}
N 1540 350 1540 420 {lab=NQ0}
N 1540 350 1580 350 {lab=NQ0}
N 1480 450 1500 450 {lab=IQ}
N 1540 450 1580 450 {lab=VSS}
N 1540 480 1540 800 {lab=VSS}
N 1760 50 1760 220 {lab=S}
N 1700 250 1720 250 {lab=Q1}
N 1760 250 1800 250 {lab=VSS}
N 1760 280 1760 350 {lab=NQ1}
N 1760 350 1760 420 {lab=NQ1}
N 1760 350 1800 350 {lab=NQ1}
N 1700 450 1720 450 {lab=IQ}
N 1760 450 1800 450 {lab=VSS}
N 1760 480 1760 800 {lab=VSS}
N 1980 50 1980 220 {lab=S}
N 1920 250 1940 250 {lab=Q2}
N 1980 250 2020 250 {lab=VSS}
N 1980 280 1980 350 {lab=NQ2}
N 1980 350 1980 420 {lab=NQ2}
N 1980 350 2020 350 {lab=NQ2}
N 1920 450 1940 450 {lab=IQ}
N 1980 450 2020 450 {lab=VSS}
N 1980 480 1980 800 {lab=VSS}
N 2200 50 2200 220 {lab=S}
N 2140 250 2160 250 {lab=Q3}
N 2200 250 2240 250 {lab=VSS}
N 2200 280 2200 350 {lab=NQ3}
N 2200 350 2200 420 {lab=NQ3}
N 2200 350 2240 350 {lab=NQ3}
N 2140 450 2160 450 {lab=IQ}
N 2200 450 2240 450 {lab=VSS}
N 2200 480 2200 800 {lab=VSS}
N 2480 -400 2480 -280 {lab=VDD}
N 2480 -250 2520 -250 {lab=VDD}
N 2440 -250 2440 -150 {lab=F0}
N 2440 -150 2440 -50 {lab=F0}
N 2400 -150 2440 -150 {lab=F0}
N 2480 -220 2480 -150 {lab=FB0}
N 2480 -150 2480 -80 {lab=FB0}
N 2480 -150 2540 -150 {lab=FB0}
N 2480 -50 2520 -50 {lab=VSS}
N 2480 -20 2480 800 {lab=VSS}
N 2680 -400 2680 -280 {lab=VDD}
N 2680 -250 2720 -250 {lab=VDD}
N 2640 -250 2640 -150 {lab=F1}
N 2640 -150 2640 -50 {lab=F1}
N 2600 -150 2640 -150 {lab=F1}
N 2680 -220 2680 -150 {lab=FB1}
N 2680 -150 2680 -80 {lab=FB1}
N 2680 -150 2740 -150 {lab=FB1}
N 2680 -50 2720 -50 {lab=VSS}
N 2680 -20 2680 800 {lab=VSS}
N 2880 -400 2880 -280 {lab=VDD}
N 2880 -250 2920 -250 {lab=VDD}
N 2840 -250 2840 -150 {lab=F2}
N 2840 -150 2840 -50 {lab=F2}
N 2800 -150 2840 -150 {lab=F2}
N 2880 -220 2880 -150 {lab=FB2}
N 2880 -150 2880 -80 {lab=FB2}
N 2880 -150 2940 -150 {lab=FB2}
N 2880 -50 2920 -50 {lab=VSS}
N 2880 -20 2880 800 {lab=VSS}
N 2580 300 2780 300 {lab=IQ}
N 2780 300 2980 300 {lab=IQ}
N 2980 300 3140 300 {lab=IQ}
N 3140 300 3220 300 {lab=IQ}
N 3220 300 3440 300 {lab=IQ}
N 2580 300 2580 350 {lab=IQ}
N 2520 380 2540 380 {lab=FB0}
N 2580 380 2620 380 {lab=VSS}
N 2580 410 2580 450 {lab=NR0}
N 2580 450 2580 490 {lab=NR0}
N 2580 450 2620 450 {lab=NR0}
N 2520 520 2540 520 {lab=IQ}
N 2580 520 2620 520 {lab=VSS}
N 2580 550 2580 800 {lab=VSS}
N 2780 300 2780 350 {lab=IQ}
N 2720 380 2740 380 {lab=FB1}
N 2780 380 2820 380 {lab=VSS}
N 2780 410 2780 450 {lab=NR1}
N 2780 450 2780 490 {lab=NR1}
N 2780 450 2820 450 {lab=NR1}
N 2720 520 2740 520 {lab=IQ}
N 2780 520 2820 520 {lab=VSS}
N 2780 550 2780 800 {lab=VSS}
N 2980 300 2980 350 {lab=IQ}
N 2920 380 2940 380 {lab=FB2}
N 2980 380 3020 380 {lab=VSS}
N 2980 410 2980 450 {lab=NR2}
N 2980 450 2980 490 {lab=NR2}
N 2980 450 3020 450 {lab=NR2}
N 2920 520 2940 520 {lab=IQ}
N 2980 520 3020 520 {lab=VSS}
N 2980 550 2980 800 {lab=VSS}
N 3220 300 3220 490 {lab=IQ}
N 3140 300 3140 520 {lab=IQ}
N 3140 520 3180 520 {lab=IQ}
N 3220 520 3260 520 {lab=VSS}
N 3220 550 3220 800 {lab=VSS}
N -600 800 300 800 {lab=VSS}
N 300 800 340 800 {lab=VSS}
N 340 800 500 800 {lab=VSS}
N 500 800 760 800 {lab=VSS}
N 760 800 1180 800 {lab=VSS}
N 1180 800 1340 800 {lab=VSS}
N 1340 800 1540 800 {lab=VSS}
N 1540 800 1760 800 {lab=VSS}
N 1760 800 1980 800 {lab=VSS}
N 1980 800 2200 800 {lab=VSS}
N 2200 800 2480 800 {lab=VSS}
N 2480 800 2580 800 {lab=VSS}
N 2580 800 2680 800 {lab=VSS}
N 2680 800 2780 800 {lab=VSS}
N 2780 800 2880 800 {lab=VSS}
N 2880 800 2980 800 {lab=VSS}
N 2980 800 3220 800 {lab=VSS}
C {devices/iopin.sym} -600 -150 0 1 {name=p1 lab=G}
C {devices/ipin.sym} 3440 300 0 1 {name=p2 lab=IQ}
C {devices/iopin.sym} -600 -400 0 1 {name=p3 lab=VDD}
C {devices/iopin.sym} -600 800 0 1 {name=p4 lab=VSS}
C {devices/ipin.sym} -600 300 0 0 {name=p5 lab=F0}
C {devices/ipin.sym} -600 340 0 0 {name=p6 lab=F1}
C {devices/ipin.sym} -600 380 0 0 {name=p7 lab=F2}
C {devices/ipin.sym} -600 440 0 0 {name=p8 lab=Q0}
C {devices/ipin.sym} -600 480 0 0 {name=p9 lab=Q1}
C {devices/ipin.sym} -600 520 0 0 {name=p10 lab=Q2}
C {devices/ipin.sym} -600 560 0 0 {name=p11 lab=Q3}
C {sky130_fd_pr/nfet_01v8.sym} 160 -150 0 0 {name=MF
W=60
L=0.15
nf=12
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
C {devices/lab_pin.sym} 220 -150 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -480 -50 0 0 {name=C1_0 model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -440 -50 0 0 {name=C1_1 model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -50 0 0 {name=C1_2 model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -360 -50 0 0 {name=C1_3 model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -320 -50 0 0 {name=C1_4 model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -280 -50 0 0 {name=C1_5 model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -240 -50 0 0 {name=C1_6 model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -50 0 0 {name=C1_7 model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 -50 0 0 {name=C1_8 model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 -50 0 0 {name=C1_9 model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -80 -50 0 0 {name=C1_10 model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -40 -50 0 0 {name=C1_11 model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -50 0 0 {name=C1_12 model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 -50 0 0 {name=C1_13 model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2260 50 0 1 {name=l2 sig_type=std_logic lab=S}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 150 0 0 {name=C2_0 model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 150 0 0 {name=C2_1 model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 150 0 0 {name=CB0_0 model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 150 0 0 {name=CB0_1 model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 260 0 0 {name=l3 sig_type=std_logic lab=NB0}
C {sky130_fd_pr/nfet_01v8.sym} 480 360 0 0 {name=MSW0
W=120
L=0.15
nf=3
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
C {devices/lab_pin.sym} 440 360 0 0 {name=l4 sig_type=std_logic lab=F0}
C {devices/lab_pin.sym} 540 360 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 150 0 0 {name=CB1_0 model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 150 0 0 {name=CB1_1 model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 150 0 0 {name=CB1_2 model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 150 0 0 {name=CB1_3 model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 260 0 0 {name=l6 sig_type=std_logic lab=NB1}
C {sky130_fd_pr/nfet_01v8.sym} 740 360 0 0 {name=MSW1
W=240
L=0.15
nf=6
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
C {devices/lab_pin.sym} 700 360 0 0 {name=l7 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 800 360 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 150 0 0 {name=CB2_0 model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 150 0 0 {name=CB2_1 model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 150 0 0 {name=CB2_2 model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 150 0 0 {name=CB2_3 model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 150 0 0 {name=CB2_4 model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 150 0 0 {name=CB2_5 model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 150 0 0 {name=CB2_6 model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 150 0 0 {name=CB2_7 model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 260 0 0 {name=l9 sig_type=std_logic lab=NB2}
C {sky130_fd_pr/nfet_01v8.sym} 1160 360 0 0 {name=MSW2
W=480
L=0.15
nf=12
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
C {devices/lab_pin.sym} 1120 360 0 0 {name=l10 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 1220 360 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 450 0 0 {name=MDB
W=56
L=0.5
nf=14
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
C {devices/lab_pin.sym} 1280 450 0 0 {name=l12 sig_type=std_logic lab=IQ}
C {devices/lab_pin.sym} 1380 450 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1520 250 0 0 {name=MQS0
W=12.5
L=0.15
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
C {devices/lab_pin.sym} 1480 250 0 0 {name=l14 sig_type=std_logic lab=Q0}
C {devices/lab_pin.sym} 1580 250 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 350 0 1 {name=l16 sig_type=std_logic lab=NQ0}
C {sky130_fd_pr/nfet_01v8.sym} 1520 450 0 0 {name=MQ0
W=20
L=0.5
nf=5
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
C {devices/lab_pin.sym} 1480 450 0 0 {name=l17 sig_type=std_logic lab=IQ}
C {devices/lab_pin.sym} 1580 450 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1740 250 0 0 {name=MQS1
W=25
L=0.15
nf=2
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
C {devices/lab_pin.sym} 1700 250 0 0 {name=l19 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 1800 250 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 350 0 1 {name=l21 sig_type=std_logic lab=NQ1}
C {sky130_fd_pr/nfet_01v8.sym} 1740 450 0 0 {name=MQ1
W=40
L=0.5
nf=10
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
C {devices/lab_pin.sym} 1700 450 0 0 {name=l22 sig_type=std_logic lab=IQ}
C {devices/lab_pin.sym} 1800 450 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1960 250 0 0 {name=MQS2
W=50
L=0.15
nf=4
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
C {devices/lab_pin.sym} 1920 250 0 0 {name=l24 sig_type=std_logic lab=Q2}
C {devices/lab_pin.sym} 2020 250 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 350 0 1 {name=l26 sig_type=std_logic lab=NQ2}
C {sky130_fd_pr/nfet_01v8.sym} 1960 450 0 0 {name=MQ2
W=80
L=0.5
nf=20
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
C {devices/lab_pin.sym} 1920 450 0 0 {name=l27 sig_type=std_logic lab=IQ}
C {devices/lab_pin.sym} 2020 450 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2180 250 0 0 {name=MQS3
W=100
L=0.15
nf=8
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
C {devices/lab_pin.sym} 2140 250 0 0 {name=l29 sig_type=std_logic lab=Q3}
C {devices/lab_pin.sym} 2240 250 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2240 350 0 1 {name=l31 sig_type=std_logic lab=NQ3}
C {sky130_fd_pr/nfet_01v8.sym} 2180 450 0 0 {name=MQ3
W=160
L=0.5
nf=40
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
C {devices/lab_pin.sym} 2140 450 0 0 {name=l32 sig_type=std_logic lab=IQ}
C {devices/lab_pin.sym} 2240 450 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2460 -250 0 0 {name=MIP0
W=1
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 2460 -50 0 0 {name=MIN0
W=0.5
L=0.15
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
C {devices/lab_pin.sym} 2400 -150 0 0 {name=l34 sig_type=std_logic lab=F0}
C {devices/lab_pin.sym} 2540 -150 0 1 {name=l35 sig_type=std_logic lab=FB0}
C {devices/lab_pin.sym} 2520 -250 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 -50 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2660 -250 0 0 {name=MIP1
W=1
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 2660 -50 0 0 {name=MIN1
W=0.5
L=0.15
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
C {devices/lab_pin.sym} 2600 -150 0 0 {name=l38 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 2740 -150 0 1 {name=l39 sig_type=std_logic lab=FB1}
C {devices/lab_pin.sym} 2720 -250 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2720 -50 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2860 -250 0 0 {name=MIP2
W=1
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 2860 -50 0 0 {name=MIN2
W=0.5
L=0.15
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
C {devices/lab_pin.sym} 2800 -150 0 0 {name=l42 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 2940 -150 0 1 {name=l43 sig_type=std_logic lab=FB2}
C {devices/lab_pin.sym} 2920 -250 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2920 -50 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2560 380 0 0 {name=MRS0
W=1
L=0.15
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
C {devices/lab_pin.sym} 2520 380 0 0 {name=l46 sig_type=std_logic lab=FB0}
C {devices/lab_pin.sym} 2620 380 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 450 0 1 {name=l48 sig_type=std_logic lab=NR0}
C {sky130_fd_pr/nfet_01v8.sym} 2560 520 0 0 {name=MRL0
W=2
L=0.5
nf=2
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
C {devices/lab_pin.sym} 2520 520 0 0 {name=l49 sig_type=std_logic lab=IQ}
C {devices/lab_pin.sym} 2620 520 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2760 380 0 0 {name=MRS1
W=1
L=0.15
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
C {devices/lab_pin.sym} 2720 380 0 0 {name=l51 sig_type=std_logic lab=FB1}
C {devices/lab_pin.sym} 2820 380 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 450 0 1 {name=l53 sig_type=std_logic lab=NR1}
C {sky130_fd_pr/nfet_01v8.sym} 2760 520 0 0 {name=MRL1
W=4
L=0.5
nf=4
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
C {devices/lab_pin.sym} 2720 520 0 0 {name=l54 sig_type=std_logic lab=IQ}
C {devices/lab_pin.sym} 2820 520 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2960 380 0 0 {name=MRS2
W=1
L=0.15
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
C {devices/lab_pin.sym} 2920 380 0 0 {name=l56 sig_type=std_logic lab=FB2}
C {devices/lab_pin.sym} 3020 380 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 450 0 1 {name=l58 sig_type=std_logic lab=NR2}
C {sky130_fd_pr/nfet_01v8.sym} 2960 520 0 0 {name=MRL2
W=8
L=0.5
nf=8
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
C {devices/lab_pin.sym} 2920 520 0 0 {name=l59 sig_type=std_logic lab=IQ}
C {devices/lab_pin.sym} 3020 520 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 520 0 0 {name=MR0
W=11
L=0.5
nf=11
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
C {devices/lab_pin.sym} 3260 520 0 1 {name=l61 sig_type=std_logic lab=VSS}
