v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FOLLOWER} -80 -150 0 0 0.4 0.4 {layer=4}
T {Source follower, drain on VDD. gm_f
about 4 to 11 mS over the Q codes. Its
negative resistance gm_f*Lf/(C1+C2)
cancels the loss of Lf} -60 75 0 0 0.25 0.25 {}
T {3 x 30 x 24 um, 4.3 pF gate to source} -60 335 0 0 0.25 0.25 {}
T {2 x 29 x 29 um, 3.4 pF. Fixed part of
the source capacitance} -60 595 0 0 0.25 0.25 {}
T {F BANK} 320 -150 0 0 0.4 0.4 {layer=4}
T {13.5 x 13.5 um, 0.36 pF LSB, about
2.9% of notch frequency per step} 340 75 0 0 0.25 0.25 {}
T {60 um switch. Ron of a few ohm against
60 to 300 ohm of cap reactance} 340 335 0 0 0.25 0.25 {}
T {19 x 19 um, 0.72 pF} 740 75 0 0 0.25 0.25 {}
T {120 um switch. Ron scaled with the cap} 740 335 0 0 0.25 0.25 {}
T {27 x 27 um, 1.46 pF} 1140 75 0 0 0.25 0.25 {}
T {240 um switch. Ron scaled with the cap} 1140 335 0 0 0.25 0.25 {}
T {F INVERTERS} 1520 -150 0 0 0.4 0.4 {layer=4}
T {FB0 = not F0, drives reference leg 0} 1540 335 0 0 0.25 0.25 {}
T {FB1 = not F1, drives reference leg 1} 1940 335 0 0 0.25 0.25 {}
T {FB2 = not F2, drives reference leg 2} 2340 335 0 0 0.25 0.25 {}
T {WIRE ESTIMATES} 2720 -150 0 0 0.4 0.4 {layer=4}
T {wire estimate} 2740 75 0 0 0.25 0.25 {}
T {wire estimate} 2940 75 0 0 0.25 0.25 {}
T {DAC REFERENCE} -80 734 0 0 0.4 0.4 {layer=4}
T {14 units of W=1 L=0.5 take IQ} -60 959 0 0 0.25 0.25 {}
T {Each F bit that is set turns off its
leg and shrinks the reference as C2
grows. The DAC current and R_neg then
stay flat over the F codes} -60 1104 0 0 0.25 0.25 {}
T {Leg switch, on while F0 is low} 340 959 0 0 0.25 0.25 {}
T {1 unit added to the reference} 340 1219 0 0 0.25 0.25 {}
T {Leg switch, on while F1 is low} 740 959 0 0 0.25 0.25 {}
T {2 units added to the reference} 740 1219 0 0 0.25 0.25 {}
T {Leg switch, on while F2 is low} 1140 959 0 0 0.25 0.25 {}
T {4 units added to the reference} 1140 1219 0 0 0.25 0.25 {}
T {BASE CURRENT} 1520 734 0 0 0.4 0.4 {layer=4}
T {68 units, about 0.2 mA at code 0 so MF
stays biased} 1540 959 0 0 0.25 0.25 {}
T {Q DAC} 1920 734 0 0 0.4 0.4 {layer=4}
T {Series switch for Q0} 1940 959 0 0 0.25 0.25 {}
T {25 units, about 73 uA per LSB} 1940 1219 0 0 0.25 0.25 {}
T {Series switch for Q1} 2340 959 0 0 0.25 0.25 {}
T {50 units} 2340 1219 0 0 0.25 0.25 {}
T {Series switch for Q2} 2740 959 0 0 0.25 0.25 {}
T {100 units} 2740 1219 0 0 0.25 0.25 {}
T {Series switch for Q3} 3140 959 0 0 0.25 0.25 {}
T {200 units} 3140 1219 0 0 0.25 0.25 {}
N 20 -30 20 -50 {lab=VDD}
N 20 30 20 50 {lab=S}
N -20 0 -40 0 {lab=G}
N 20 0 120 0 {lab=VSS}
N 0 230 0 210 {lab=G}
N 0 290 0 310 {lab=S}
N 0 490 0 470 {lab=S}
N 0 550 0 570 {lab=VSS}
N 400 -30 400 -50 {lab=S}
N 400 30 400 50 {lab=NB0}
N 420 230 420 210 {lab=NB0}
N 420 290 420 310 {lab=VSS}
N 380 260 360 260 {lab=F0}
N 420 260 520 260 {lab=VSS}
N 800 -30 800 -50 {lab=S}
N 800 30 800 50 {lab=NB1}
N 820 230 820 210 {lab=NB1}
N 820 290 820 310 {lab=VSS}
N 780 260 760 260 {lab=F1}
N 820 260 920 260 {lab=VSS}
N 1200 -30 1200 -50 {lab=S}
N 1200 30 1200 50 {lab=NB2}
N 1220 230 1220 210 {lab=NB2}
N 1220 290 1220 310 {lab=VSS}
N 1180 260 1160 260 {lab=F2}
N 1220 260 1320 260 {lab=VSS}
N 1620 -30 1620 -50 {lab=VDD}
N 1620 30 1620 50 {lab=FB0}
N 1580 0 1560 0 {lab=F0}
N 1620 0 1720 0 {lab=VDD}
N 1620 230 1620 210 {lab=FB0}
N 1620 290 1620 310 {lab=VSS}
N 1580 260 1560 260 {lab=F0}
N 1620 260 1720 260 {lab=VSS}
N 2020 -30 2020 -50 {lab=VDD}
N 2020 30 2020 50 {lab=FB1}
N 1980 0 1960 0 {lab=F1}
N 2020 0 2120 0 {lab=VDD}
N 2020 230 2020 210 {lab=FB1}
N 2020 290 2020 310 {lab=VSS}
N 1980 260 1960 260 {lab=F1}
N 2020 260 2120 260 {lab=VSS}
N 2420 -30 2420 -50 {lab=VDD}
N 2420 30 2420 50 {lab=FB2}
N 2380 0 2360 0 {lab=F2}
N 2420 0 2520 0 {lab=VDD}
N 2420 230 2420 210 {lab=FB2}
N 2420 290 2420 310 {lab=VSS}
N 2380 260 2360 260 {lab=F2}
N 2420 260 2520 260 {lab=VSS}
N 2800 -30 2800 -50 {lab=G}
N 2800 30 2800 50 {lab=VSS}
N 3000 -30 3000 -50 {lab=S}
N 3000 30 3000 50 {lab=VSS}
N 20 854 20 834 {lab=IQ}
N 20 914 20 934 {lab=VSS}
N -20 884 -40 884 {lab=IQ}
N 20 884 120 884 {lab=VSS}
N 420 854 420 834 {lab=NR0}
N 420 914 420 934 {lab=IQ}
N 380 884 360 884 {lab=FB0}
N 420 884 520 884 {lab=VSS}
N 420 1114 420 1094 {lab=NR0}
N 420 1174 420 1194 {lab=VSS}
N 380 1144 360 1144 {lab=IQ}
N 420 1144 520 1144 {lab=VSS}
N 820 854 820 834 {lab=NR1}
N 820 914 820 934 {lab=IQ}
N 780 884 760 884 {lab=FB1}
N 820 884 920 884 {lab=VSS}
N 820 1114 820 1094 {lab=NR1}
N 820 1174 820 1194 {lab=VSS}
N 780 1144 760 1144 {lab=IQ}
N 820 1144 920 1144 {lab=VSS}
N 1220 854 1220 834 {lab=NR2}
N 1220 914 1220 934 {lab=IQ}
N 1180 884 1160 884 {lab=FB2}
N 1220 884 1320 884 {lab=VSS}
N 1220 1114 1220 1094 {lab=NR2}
N 1220 1174 1220 1194 {lab=VSS}
N 1180 1144 1160 1144 {lab=IQ}
N 1220 1144 1320 1144 {lab=VSS}
N 1620 854 1620 834 {lab=S}
N 1620 914 1620 934 {lab=VSS}
N 1580 884 1560 884 {lab=IQ}
N 1620 884 1720 884 {lab=VSS}
N 2020 854 2020 834 {lab=S}
N 2020 914 2020 934 {lab=NQ0}
N 1980 884 1960 884 {lab=Q0}
N 2020 884 2120 884 {lab=VSS}
N 2020 1114 2020 1094 {lab=NQ0}
N 2020 1174 2020 1194 {lab=VSS}
N 1980 1144 1960 1144 {lab=IQ}
N 2020 1144 2120 1144 {lab=VSS}
N 2420 854 2420 834 {lab=S}
N 2420 914 2420 934 {lab=NQ1}
N 2380 884 2360 884 {lab=Q1}
N 2420 884 2520 884 {lab=VSS}
N 2420 1114 2420 1094 {lab=NQ1}
N 2420 1174 2420 1194 {lab=VSS}
N 2380 1144 2360 1144 {lab=IQ}
N 2420 1144 2520 1144 {lab=VSS}
N 2820 854 2820 834 {lab=S}
N 2820 914 2820 934 {lab=NQ2}
N 2780 884 2760 884 {lab=Q2}
N 2820 884 2920 884 {lab=VSS}
N 2820 1114 2820 1094 {lab=NQ2}
N 2820 1174 2820 1194 {lab=VSS}
N 2780 1144 2760 1144 {lab=IQ}
N 2820 1144 2920 1144 {lab=VSS}
N 3220 854 3220 834 {lab=S}
N 3220 914 3220 934 {lab=NQ3}
N 3180 884 3160 884 {lab=Q3}
N 3220 884 3320 884 {lab=VSS}
N 3220 1114 3220 1094 {lab=NQ3}
N 3220 1174 3220 1194 {lab=VSS}
N 3180 1144 3160 1144 {lab=IQ}
N 3220 1144 3320 1144 {lab=VSS}
C {devices/iopin.sym} 3540 -60 0 0 {name=p1 lab=G}
C {devices/ipin.sym} -260 -60 0 0 {name=p2 lab=IQ}
C {devices/iopin.sym} -260 -20 0 1 {name=p3 lab=VDD}
C {devices/iopin.sym} -260 20 0 1 {name=p4 lab=VSS}
C {devices/ipin.sym} -260 60 0 0 {name=p5 lab=F0}
C {devices/ipin.sym} -260 100 0 0 {name=p6 lab=F1}
C {devices/ipin.sym} -260 140 0 0 {name=p7 lab=F2}
C {devices/ipin.sym} -260 180 0 0 {name=p8 lab=Q0}
C {devices/ipin.sym} -260 220 0 0 {name=p9 lab=Q1}
C {devices/ipin.sym} -260 260 0 0 {name=p10 lab=Q2}
C {devices/ipin.sym} -260 300 0 0 {name=p11 lab=Q3}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MF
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
C {devices/lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 50 0 1 {name=l2 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=24 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 0 210 0 1 {name=l5 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 0 310 0 1 {name=l6 sig_type=std_logic lab=S}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 520 0 0 {name=C2 model=cap_mim_m3_1 W=29 L=29 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 0 470 0 1 {name=l7 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 0 570 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CB0 model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -50 0 1 {name=l9 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 400 50 0 1 {name=l10 sig_type=std_logic lab=NB0}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=MSW0
W=60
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
C {devices/lab_pin.sym} 420 210 0 1 {name=l11 sig_type=std_logic lab=NB0}
C {devices/lab_pin.sym} 420 310 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 260 0 0 {name=l13 sig_type=std_logic lab=F0}
C {devices/lab_pin.sym} 520 260 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CB1 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -50 0 1 {name=l15 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 800 50 0 1 {name=l16 sig_type=std_logic lab=NB1}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=MSW1
W=120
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
C {devices/lab_pin.sym} 820 210 0 1 {name=l17 sig_type=std_logic lab=NB1}
C {devices/lab_pin.sym} 820 310 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 260 0 0 {name=l19 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 920 260 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CB2 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -50 0 1 {name=l21 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1200 50 0 1 {name=l22 sig_type=std_logic lab=NB2}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=MSW2
W=240
L=0.15
nf=16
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
C {devices/lab_pin.sym} 1220 210 0 1 {name=l23 sig_type=std_logic lab=NB2}
C {devices/lab_pin.sym} 1220 310 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 260 0 0 {name=l25 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 1320 260 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MIP0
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
C {devices/lab_pin.sym} 1620 -50 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 50 0 1 {name=l28 sig_type=std_logic lab=FB0}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l29 sig_type=std_logic lab=F0}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=MIN0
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
C {devices/lab_pin.sym} 1620 210 0 1 {name=l31 sig_type=std_logic lab=FB0}
C {devices/lab_pin.sym} 1620 310 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1560 260 0 0 {name=l33 sig_type=std_logic lab=F0}
C {devices/lab_pin.sym} 1720 260 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MIP1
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
C {devices/lab_pin.sym} 2020 -50 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 50 0 1 {name=l36 sig_type=std_logic lab=FB1}
C {devices/lab_pin.sym} 1960 0 0 0 {name=l37 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 260 0 0 {name=MIN1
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
C {devices/lab_pin.sym} 2020 210 0 1 {name=l39 sig_type=std_logic lab=FB1}
C {devices/lab_pin.sym} 2020 310 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1960 260 0 0 {name=l41 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 2120 260 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MIP2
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
C {devices/lab_pin.sym} 2420 -50 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 50 0 1 {name=l44 sig_type=std_logic lab=FB2}
C {devices/lab_pin.sym} 2360 0 0 0 {name=l45 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 260 0 0 {name=MIN2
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
C {devices/lab_pin.sym} 2420 210 0 1 {name=l47 sig_type=std_logic lab=FB2}
C {devices/lab_pin.sym} 2420 310 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2360 260 0 0 {name=l49 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 2520 260 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2800 0 0 0 {name=CW_G
m=1
value=10f}
C {devices/lab_pin.sym} 2800 -50 0 1 {name=l51 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 2800 50 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3000 0 0 0 {name=CW_S
m=1
value=15f}
C {devices/lab_pin.sym} 3000 -50 0 1 {name=l53 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 3000 50 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 884 0 0 {name=MR0
W=14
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
C {devices/lab_pin.sym} 20 834 0 1 {name=l55 sig_type=std_logic lab=IQ}
C {devices/lab_pin.sym} 20 934 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 884 0 0 {name=l57 sig_type=std_logic lab=IQ}
C {devices/lab_pin.sym} 120 884 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 884 0 0 {name=MRS0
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
C {devices/lab_pin.sym} 420 834 0 1 {name=l59 sig_type=std_logic lab=NR0}
C {devices/lab_pin.sym} 420 934 0 1 {name=l60 sig_type=std_logic lab=IQ}
C {devices/lab_pin.sym} 360 884 0 0 {name=l61 sig_type=std_logic lab=FB0}
C {devices/lab_pin.sym} 520 884 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1144 0 0 {name=MRL0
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1094 0 1 {name=l63 sig_type=std_logic lab=NR0}
C {devices/lab_pin.sym} 420 1194 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 1144 0 0 {name=l65 sig_type=std_logic lab=IQ}
C {devices/lab_pin.sym} 520 1144 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 884 0 0 {name=MRS1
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
C {devices/lab_pin.sym} 820 834 0 1 {name=l67 sig_type=std_logic lab=NR1}
C {devices/lab_pin.sym} 820 934 0 1 {name=l68 sig_type=std_logic lab=IQ}
C {devices/lab_pin.sym} 760 884 0 0 {name=l69 sig_type=std_logic lab=FB1}
C {devices/lab_pin.sym} 920 884 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1144 0 0 {name=MRL1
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
C {devices/lab_pin.sym} 820 1094 0 1 {name=l71 sig_type=std_logic lab=NR1}
C {devices/lab_pin.sym} 820 1194 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 1144 0 0 {name=l73 sig_type=std_logic lab=IQ}
C {devices/lab_pin.sym} 920 1144 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 884 0 0 {name=MRS2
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
C {devices/lab_pin.sym} 1220 834 0 1 {name=l75 sig_type=std_logic lab=NR2}
C {devices/lab_pin.sym} 1220 934 0 1 {name=l76 sig_type=std_logic lab=IQ}
C {devices/lab_pin.sym} 1160 884 0 0 {name=l77 sig_type=std_logic lab=FB2}
C {devices/lab_pin.sym} 1320 884 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1144 0 0 {name=MRL2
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
C {devices/lab_pin.sym} 1220 1094 0 1 {name=l79 sig_type=std_logic lab=NR2}
C {devices/lab_pin.sym} 1220 1194 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 1144 0 0 {name=l81 sig_type=std_logic lab=IQ}
C {devices/lab_pin.sym} 1320 1144 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 884 0 0 {name=MDB
W=68
L=0.5
nf=68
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
C {devices/lab_pin.sym} 1620 834 0 1 {name=l83 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1620 934 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1560 884 0 0 {name=l85 sig_type=std_logic lab=IQ}
C {devices/lab_pin.sym} 1720 884 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 884 0 0 {name=MQS0
W=12.5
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
C {devices/lab_pin.sym} 2020 834 0 1 {name=l87 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 2020 934 0 1 {name=l88 sig_type=std_logic lab=NQ0}
C {devices/lab_pin.sym} 1960 884 0 0 {name=l89 sig_type=std_logic lab=Q0}
C {devices/lab_pin.sym} 2120 884 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1144 0 0 {name=MQ0
W=25
L=0.5
nf=25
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
C {devices/lab_pin.sym} 2020 1094 0 1 {name=l91 sig_type=std_logic lab=NQ0}
C {devices/lab_pin.sym} 2020 1194 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1960 1144 0 0 {name=l93 sig_type=std_logic lab=IQ}
C {devices/lab_pin.sym} 2120 1144 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 884 0 0 {name=MQS1
W=25
L=0.15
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
C {devices/lab_pin.sym} 2420 834 0 1 {name=l95 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 2420 934 0 1 {name=l96 sig_type=std_logic lab=NQ1}
C {devices/lab_pin.sym} 2360 884 0 0 {name=l97 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 2520 884 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1144 0 0 {name=MQ1
W=50
L=0.5
nf=50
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
C {devices/lab_pin.sym} 2420 1094 0 1 {name=l99 sig_type=std_logic lab=NQ1}
C {devices/lab_pin.sym} 2420 1194 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2360 1144 0 0 {name=l101 sig_type=std_logic lab=IQ}
C {devices/lab_pin.sym} 2520 1144 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 884 0 0 {name=MQS2
W=50
L=0.15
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
C {devices/lab_pin.sym} 2820 834 0 1 {name=l103 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 2820 934 0 1 {name=l104 sig_type=std_logic lab=NQ2}
C {devices/lab_pin.sym} 2760 884 0 0 {name=l105 sig_type=std_logic lab=Q2}
C {devices/lab_pin.sym} 2920 884 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1144 0 0 {name=MQ2
W=100
L=0.5
nf=100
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
C {devices/lab_pin.sym} 2820 1094 0 1 {name=l107 sig_type=std_logic lab=NQ2}
C {devices/lab_pin.sym} 2820 1194 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2760 1144 0 0 {name=l109 sig_type=std_logic lab=IQ}
C {devices/lab_pin.sym} 2920 1144 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 884 0 0 {name=MQS3
W=100
L=0.15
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
C {devices/lab_pin.sym} 3220 834 0 1 {name=l111 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 3220 934 0 1 {name=l112 sig_type=std_logic lab=NQ3}
C {devices/lab_pin.sym} 3160 884 0 0 {name=l113 sig_type=std_logic lab=Q3}
C {devices/lab_pin.sym} 3320 884 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1144 0 0 {name=MQ3
W=200
L=0.5
nf=200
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
C {devices/lab_pin.sym} 3220 1094 0 1 {name=l115 sig_type=std_logic lab=NQ3}
C {devices/lab_pin.sym} 3220 1194 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3160 1144 0 0 {name=l117 sig_type=std_logic lab=IQ}
C {devices/lab_pin.sym} 3320 1144 0 1 {name=l118 sig_type=std_logic lab=VSS}
