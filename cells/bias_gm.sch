v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CONSTANT-GM CORE} -80 -150 0 0 0.4 0.4 {layer=4}
T {Low-Vt core mirror, so the cascode
below keeps its headroom at 1.62 V} -60 75 0 0 0.25 0.25 {}
T {Core mirror} 340 75 0 0 0.25 0.25 {}
T {Cascode bias, a quarter of the core
current} 740 75 0 0 0.25 0.25 {}
T {About 29 uA per branch} -60 335 0 0 0.25 0.25 {}
T {Cascode. Holds the drains of the K
units off the supply} 340 335 0 0 0.25 0.25 {}
T {Narrow diode, VNC near 1 V} 740 335 0 0 0.25 0.25 {}
T {Sets the core gm} 1140 335 0 0 0.25 0.25 {}
T {K = 16 as repeated units of MN1. The
large K lowers the core's gain on the
mirror error} -60 595 0 0 0.25 0.25 {}
T {START-UP} 1920 -150 0 0 0.4 0.4 {layer=4}
T {Two long weak PMOS in series pull SU
up} 1940 75 0 0 0.25 0.25 {}
T {Drops SU once VN is up and the core
runs} 2340 335 0 0 0.25 0.25 {}
T {Pulls VP down while VN is low} 2340 595 0 0 0.25 0.25 {}
T {CORE GATE CAPS} 2720 -150 0 0 0.4 0.4 {layer=4}
T {Keep the core gates quiet} 2740 75 0 0 0.25 0.25 {}
T {A core without start-up stays off with
these caps} 2740 335 0 0 0.25 0.25 {}
T {VB1 REPLICA} 3120 -150 0 0 0.4 0.4 {layer=4}
T {2.25 times the core branch current,
about 4.8 mA in M1 at tt} 3140 75 0 0 0.25 0.25 {}
T {Diode replica of M1, W 2.5 of 180 at
the same L} 3140 335 0 0 0.25 0.25 {}
T {VB2 REPLICA} 3520 -150 0 0 0.4 0.4 {layer=4}
T {1.5 times the core branch current} 3540 75 0 0 0.25 0.25 {}
T {Diode replica of M3 at 1/50 of its
width} 3540 335 0 0 0.25 0.25 {}
T {R3 scaled up by 50} 3540 595 0 0 0.25 0.25 {}
T {IQ OUTPUT} 3920 -150 0 0 0.4 0.4 {layer=4}
T {About 58 uA into the notch DAC
reference} 3940 75 0 0 0.25 0.25 {}
T {WIRE ESTIMATES} 4320 -150 0 0 0.4 0.4 {layer=4}
T {wire estimate} 4340 75 0 0 0.25 0.25 {}
T {wire estimate} 4540 75 0 0 0.25 0.25 {}
T {wire estimate} 4340 335 0 0 0.25 0.25 {}
T {wire estimate} 4540 335 0 0 0.25 0.25 {}
T {wire estimate} 4340 595 0 0 0.25 0.25 {}
T {wire estimate} 4540 595 0 0 0.25 0.25 {}
N 20 -30 20 -50 {lab=VDD}
N 20 30 20 50 {lab=VN}
N -20 0 -40 0 {lab=VP}
N 20 0 120 0 {lab=VDD}
N 420 -30 420 -50 {lab=VDD}
N 420 30 420 50 {lab=VP}
N 380 0 360 0 {lab=VP}
N 420 0 520 0 {lab=VDD}
N 820 -30 820 -50 {lab=VDD}
N 820 30 820 50 {lab=VNC}
N 780 0 760 0 {lab=VP}
N 820 0 920 0 {lab=VDD}
N 20 230 20 210 {lab=VN}
N 20 290 20 310 {lab=VSS}
N -20 260 -40 260 {lab=VN}
N 20 260 120 260 {lab=VSS}
N 420 230 420 210 {lab=VP}
N 420 290 420 310 {lab=D2}
N 380 260 360 260 {lab=VNC}
N 420 260 520 260 {lab=VSS}
N 820 230 820 210 {lab=VNC}
N 820 290 820 310 {lab=VSS}
N 780 260 760 260 {lab=VNC}
N 820 260 920 260 {lab=VSS}
N 1200 230 1200 210 {lab=NS}
N 1200 290 1200 310 {lab=VSS}
N 1180 260 1160 260 {lab=VSS}
N 20 490 20 470 {lab=D2}
N 20 550 20 570 {lab=NS}
N -20 520 -40 520 {lab=VN}
N 20 520 120 520 {lab=VSS}
N 420 490 420 470 {lab=D2}
N 420 550 420 570 {lab=NS}
N 380 520 360 520 {lab=VN}
N 420 520 520 520 {lab=VSS}
N 820 490 820 470 {lab=D2}
N 820 550 820 570 {lab=NS}
N 780 520 760 520 {lab=VN}
N 820 520 920 520 {lab=VSS}
N 1220 490 1220 470 {lab=D2}
N 1220 550 1220 570 {lab=NS}
N 1180 520 1160 520 {lab=VN}
N 1220 520 1320 520 {lab=VSS}
N 20 750 20 730 {lab=D2}
N 20 810 20 830 {lab=NS}
N -20 780 -40 780 {lab=VN}
N 20 780 120 780 {lab=VSS}
N 420 750 420 730 {lab=D2}
N 420 810 420 830 {lab=NS}
N 380 780 360 780 {lab=VN}
N 420 780 520 780 {lab=VSS}
N 820 750 820 730 {lab=D2}
N 820 810 820 830 {lab=NS}
N 780 780 760 780 {lab=VN}
N 820 780 920 780 {lab=VSS}
N 1220 750 1220 730 {lab=D2}
N 1220 810 1220 830 {lab=NS}
N 1180 780 1160 780 {lab=VN}
N 1220 780 1320 780 {lab=VSS}
N 20 1010 20 990 {lab=D2}
N 20 1070 20 1090 {lab=NS}
N -20 1040 -40 1040 {lab=VN}
N 20 1040 120 1040 {lab=VSS}
N 420 1010 420 990 {lab=D2}
N 420 1070 420 1090 {lab=NS}
N 380 1040 360 1040 {lab=VN}
N 420 1040 520 1040 {lab=VSS}
N 820 1010 820 990 {lab=D2}
N 820 1070 820 1090 {lab=NS}
N 780 1040 760 1040 {lab=VN}
N 820 1040 920 1040 {lab=VSS}
N 1220 1010 1220 990 {lab=D2}
N 1220 1070 1220 1090 {lab=NS}
N 1180 1040 1160 1040 {lab=VN}
N 1220 1040 1320 1040 {lab=VSS}
N 20 1270 20 1250 {lab=D2}
N 20 1330 20 1350 {lab=NS}
N -20 1300 -40 1300 {lab=VN}
N 20 1300 120 1300 {lab=VSS}
N 420 1270 420 1250 {lab=D2}
N 420 1330 420 1350 {lab=NS}
N 380 1300 360 1300 {lab=VN}
N 420 1300 520 1300 {lab=VSS}
N 820 1270 820 1250 {lab=D2}
N 820 1330 820 1350 {lab=NS}
N 780 1300 760 1300 {lab=VN}
N 820 1300 920 1300 {lab=VSS}
N 1220 1270 1220 1250 {lab=D2}
N 1220 1330 1220 1350 {lab=NS}
N 1180 1300 1160 1300 {lab=VN}
N 1220 1300 1320 1300 {lab=VSS}
N 2020 -30 2020 -50 {lab=VDD}
N 2020 30 2020 50 {lab=NSU}
N 1980 0 1960 0 {lab=VSS}
N 2020 0 2120 0 {lab=VDD}
N 2020 230 2020 210 {lab=NSU}
N 2020 290 2020 310 {lab=SU}
N 1980 260 1960 260 {lab=VSS}
N 2020 260 2120 260 {lab=VDD}
N 2420 230 2420 210 {lab=SU}
N 2420 290 2420 310 {lab=VSS}
N 2380 260 2360 260 {lab=VN}
N 2420 260 2520 260 {lab=VSS}
N 2420 490 2420 470 {lab=VP}
N 2420 550 2420 570 {lab=VSS}
N 2380 520 2360 520 {lab=SU}
N 2420 520 2520 520 {lab=VSS}
N 2820 -30 2820 -50 {lab=VDD}
N 2820 30 2820 50 {lab=VDD}
N 2780 0 2760 0 {lab=VP}
N 2820 0 2920 0 {lab=VDD}
N 2820 230 2820 210 {lab=VSS}
N 2820 290 2820 310 {lab=VSS}
N 2780 260 2760 260 {lab=VN}
N 2820 260 2920 260 {lab=VSS}
N 3220 -30 3220 -50 {lab=VDD}
N 3220 30 3220 50 {lab=VB1}
N 3180 0 3160 0 {lab=VP}
N 3220 0 3320 0 {lab=VDD}
N 3220 230 3220 210 {lab=VB1}
N 3220 290 3220 310 {lab=VSS}
N 3180 260 3160 260 {lab=VB1}
N 3220 260 3320 260 {lab=VSS}
N 3620 -30 3620 -50 {lab=VDD}
N 3620 30 3620 50 {lab=VB2}
N 3580 0 3560 0 {lab=VP}
N 3620 0 3720 0 {lab=VDD}
N 3620 230 3620 210 {lab=VB2}
N 3620 290 3620 310 {lab=NR2}
N 3580 260 3560 260 {lab=VB2}
N 3620 260 3720 260 {lab=VSS}
N 3600 490 3600 470 {lab=NR2}
N 3600 550 3600 570 {lab=VSS}
N 4020 -30 4020 -50 {lab=VDD}
N 4020 30 4020 50 {lab=IQ}
N 3980 0 3960 0 {lab=VP}
N 4020 0 4120 0 {lab=VDD}
N 4400 -30 4400 -50 {lab=VP}
N 4400 30 4400 50 {lab=VSS}
N 4600 -30 4600 -50 {lab=VN}
N 4600 30 4600 50 {lab=VSS}
N 4400 230 4400 210 {lab=VB1}
N 4400 290 4400 310 {lab=VSS}
N 4600 230 4600 210 {lab=VB2}
N 4600 290 4600 310 {lab=VSS}
N 4400 490 4400 470 {lab=IQ}
N 4400 550 4400 570 {lab=VSS}
N 4600 490 4600 470 {lab=VNC}
N 4600 550 4600 570 {lab=VSS}
C {devices/opin.sym} 4940 -60 0 0 {name=p1 lab=VB1}
C {devices/opin.sym} 4940 -20 0 0 {name=p2 lab=VB2}
C {devices/opin.sym} 4940 20 0 0 {name=p3 lab=IQ}
C {devices/iopin.sym} -260 -60 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -260 -20 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1
W=32
L=4
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 50 0 1 {name=l2 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MP2
W=32
L=4
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 50 0 1 {name=l6 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 360 0 0 0 {name=l7 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MPB
W=8
L=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 50 0 1 {name=l10 sig_type=std_logic lab=VNC}
C {devices/lab_pin.sym} 760 0 0 0 {name=l11 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 920 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MN1
W=16
L=4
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
C {devices/lab_pin.sym} 20 210 0 1 {name=l13 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 20 310 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 260 0 0 {name=l15 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 120 260 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=MN2C
W=64
L=1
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
C {devices/lab_pin.sym} 420 210 0 1 {name=l17 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 420 310 0 1 {name=l18 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 360 260 0 0 {name=l19 sig_type=std_logic lab=VNC}
C {devices/lab_pin.sym} 520 260 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=MNB
W=2.5
L=8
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
C {devices/lab_pin.sym} 820 210 0 1 {name=l21 sig_type=std_logic lab=VNC}
C {devices/lab_pin.sym} 820 310 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 260 0 0 {name=l23 sig_type=std_logic lab=VNC}
C {devices/lab_pin.sym} 920 260 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 260 2 1 {name=RCORE
L=23.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 210 0 1 {name=l25 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 1200 310 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 260 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MN2_0
W=16
L=4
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
C {devices/lab_pin.sym} 20 470 0 1 {name=l28 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 20 570 0 1 {name=l29 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} -40 520 0 0 {name=l30 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 120 520 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=MN2_1
W=16
L=4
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
C {devices/lab_pin.sym} 420 470 0 1 {name=l32 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 420 570 0 1 {name=l33 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 360 520 0 0 {name=l34 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 520 520 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 520 0 0 {name=MN2_2
W=16
L=4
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
C {devices/lab_pin.sym} 820 470 0 1 {name=l36 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 820 570 0 1 {name=l37 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 760 520 0 0 {name=l38 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 920 520 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=MN2_3
W=16
L=4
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
C {devices/lab_pin.sym} 1220 470 0 1 {name=l40 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l41 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 1160 520 0 0 {name=l42 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 1320 520 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MN2_4
W=16
L=4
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
C {devices/lab_pin.sym} 20 730 0 1 {name=l44 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 20 830 0 1 {name=l45 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} -40 780 0 0 {name=l46 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 120 780 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 780 0 0 {name=MN2_5
W=16
L=4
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
C {devices/lab_pin.sym} 420 730 0 1 {name=l48 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 420 830 0 1 {name=l49 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 360 780 0 0 {name=l50 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 520 780 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 780 0 0 {name=MN2_6
W=16
L=4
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
C {devices/lab_pin.sym} 820 730 0 1 {name=l52 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 820 830 0 1 {name=l53 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 760 780 0 0 {name=l54 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 920 780 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=MN2_7
W=16
L=4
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
C {devices/lab_pin.sym} 1220 730 0 1 {name=l56 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l57 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 1160 780 0 0 {name=l58 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 1320 780 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MN2_8
W=16
L=4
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
C {devices/lab_pin.sym} 20 990 0 1 {name=l60 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l61 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} -40 1040 0 0 {name=l62 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 120 1040 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1040 0 0 {name=MN2_9
W=16
L=4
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
C {devices/lab_pin.sym} 420 990 0 1 {name=l64 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 420 1090 0 1 {name=l65 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 360 1040 0 0 {name=l66 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 520 1040 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1040 0 0 {name=MN2_10
W=16
L=4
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
C {devices/lab_pin.sym} 820 990 0 1 {name=l68 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 820 1090 0 1 {name=l69 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 760 1040 0 0 {name=l70 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 920 1040 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1040 0 0 {name=MN2_11
W=16
L=4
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
C {devices/lab_pin.sym} 1220 990 0 1 {name=l72 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1220 1090 0 1 {name=l73 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 1160 1040 0 0 {name=l74 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 1320 1040 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MN2_12
W=16
L=4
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
C {devices/lab_pin.sym} 20 1250 0 1 {name=l76 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l77 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} -40 1300 0 0 {name=l78 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 120 1300 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1300 0 0 {name=MN2_13
W=16
L=4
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
C {devices/lab_pin.sym} 420 1250 0 1 {name=l80 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 420 1350 0 1 {name=l81 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 360 1300 0 0 {name=l82 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 520 1300 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=MN2_14
W=16
L=4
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
C {devices/lab_pin.sym} 820 1250 0 1 {name=l84 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 820 1350 0 1 {name=l85 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 760 1300 0 0 {name=l86 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=MN2_15
W=16
L=4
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
C {devices/lab_pin.sym} 1220 1250 0 1 {name=l88 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1220 1350 0 1 {name=l89 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 1160 1300 0 0 {name=l90 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 1320 1300 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MS1A
W=0.42
L=8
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
C {devices/lab_pin.sym} 2020 -50 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 50 0 1 {name=l93 sig_type=std_logic lab=NSU}
C {devices/lab_pin.sym} 1960 0 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 260 0 0 {name=MS1B
W=0.42
L=8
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
C {devices/lab_pin.sym} 2020 210 0 1 {name=l96 sig_type=std_logic lab=NSU}
C {devices/lab_pin.sym} 2020 310 0 1 {name=l97 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1960 260 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 260 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 260 0 0 {name=MS2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 210 0 1 {name=l100 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 2420 310 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2360 260 0 0 {name=l102 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 2520 260 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 520 0 0 {name=MS3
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
C {devices/lab_pin.sym} 2420 470 0 1 {name=l104 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2360 520 0 0 {name=l106 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 2520 520 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MCP
W=20
L=4
nf=4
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
C {devices/lab_pin.sym} 2820 -50 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 50 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2760 0 0 0 {name=l110 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 2920 0 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 260 0 0 {name=MCN
W=20
L=4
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
C {devices/lab_pin.sym} 2820 210 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 310 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2760 260 0 0 {name=l114 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 2920 260 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 0 0 0 {name=MP3
W=72
L=4
nf=18
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 -50 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 50 0 1 {name=l117 sig_type=std_logic lab=VB1}
C {devices/lab_pin.sym} 3160 0 0 0 {name=l118 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 3320 0 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 260 0 0 {name=MR1
W=2.5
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
C {devices/lab_pin.sym} 3220 210 0 1 {name=l120 sig_type=std_logic lab=VB1}
C {devices/lab_pin.sym} 3220 310 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3160 260 0 0 {name=l122 sig_type=std_logic lab=VB1}
C {devices/lab_pin.sym} 3320 260 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 0 0 0 {name=MP4
W=48
L=4
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -50 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3620 50 0 1 {name=l125 sig_type=std_logic lab=VB2}
C {devices/lab_pin.sym} 3560 0 0 0 {name=l126 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 3720 0 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 260 0 0 {name=MR2
W=2.6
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
C {devices/lab_pin.sym} 3620 210 0 1 {name=l128 sig_type=std_logic lab=VB2}
C {devices/lab_pin.sym} 3620 310 0 1 {name=l129 sig_type=std_logic lab=NR2}
C {devices/lab_pin.sym} 3560 260 0 0 {name=l130 sig_type=std_logic lab=VB2}
C {devices/lab_pin.sym} 3720 260 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 3600 520 2 1 {name=RR2
W=1
L=28
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3600 470 0 1 {name=l132 sig_type=std_logic lab=NR2}
C {devices/lab_pin.sym} 3600 570 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 0 0 0 {name=MP5
W=64
L=4
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 -50 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4020 50 0 1 {name=l135 sig_type=std_logic lab=IQ}
C {devices/lab_pin.sym} 3960 0 0 0 {name=l136 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 4120 0 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {devices/capa.sym} 4400 0 0 0 {name=CW_VP
m=1
value=5f}
C {devices/lab_pin.sym} 4400 -50 0 1 {name=l138 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 4400 50 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4600 0 0 0 {name=CW_VN
m=1
value=5f}
C {devices/lab_pin.sym} 4600 -50 0 1 {name=l140 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 4600 50 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4400 260 0 0 {name=CW_VB1
m=1
value=20f}
C {devices/lab_pin.sym} 4400 210 0 1 {name=l142 sig_type=std_logic lab=VB1}
C {devices/lab_pin.sym} 4400 310 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4600 260 0 0 {name=CW_VB2
m=1
value=20f}
C {devices/lab_pin.sym} 4600 210 0 1 {name=l144 sig_type=std_logic lab=VB2}
C {devices/lab_pin.sym} 4600 310 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4400 520 0 0 {name=CW_IQ
m=1
value=20f}
C {devices/lab_pin.sym} 4400 470 0 1 {name=l146 sig_type=std_logic lab=IQ}
C {devices/lab_pin.sym} 4400 570 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4600 520 0 0 {name=CW_VNC
m=1
value=5f}
C {devices/lab_pin.sym} 4600 470 0 1 {name=l148 sig_type=std_logic lab=VNC}
C {devices/lab_pin.sym} 4600 570 0 1 {name=l149 sig_type=std_logic lab=VSS}
