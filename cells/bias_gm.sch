v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CONSTANT-GM CORE} -80 -150 0 0 0.4 0.4 {layer=4}
T {Core mirror} -60 75 0 0 0.25 0.25 {}
T {Core mirror} 340 75 0 0 0.25 0.25 {}
T {About 30 uA per branch} -60 335 0 0 0.25 0.25 {}
T {K = 4 as repeated units of MN1} 340 335 0 0 0.25 0.25 {}
T {Sets the core gm} 340 595 0 0 0.25 0.25 {}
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
T {1.75 times the core branch current,
4.2 mA in M1} 3140 75 0 0 0.25 0.25 {}
T {Diode replica of M1, W 2.5 of 180 at
the same L} 3140 335 0 0 0.25 0.25 {}
T {VB2 REPLICA} 3520 -150 0 0 0.4 0.4 {layer=4}
T {Diode replica of M3 at 1/50 of its
width} 3540 335 0 0 0.25 0.25 {}
T {R3 scaled up by 50} 3540 595 0 0 0.25 0.25 {}
T {IQ OUTPUT} 3920 -150 0 0 0.4 0.4 {layer=4}
T {About 60 uA into the notch DAC
reference} 3940 75 0 0 0.25 0.25 {}
T {WIRE ESTIMATES} 4320 -150 0 0 0.4 0.4 {layer=4}
T {wire estimate} 4340 75 0 0 0.25 0.25 {}
T {wire estimate} 4540 75 0 0 0.25 0.25 {}
T {wire estimate} 4340 335 0 0 0.25 0.25 {}
T {wire estimate} 4540 335 0 0 0.25 0.25 {}
T {wire estimate} 4340 595 0 0 0.25 0.25 {}
N 20 -30 20 -50 {lab=VDD}
N 20 30 20 50 {lab=VN}
N -20 0 -40 0 {lab=VP}
N 20 0 120 0 {lab=VDD}
N 420 -30 420 -50 {lab=VDD}
N 420 30 420 50 {lab=VP}
N 380 0 360 0 {lab=VP}
N 420 0 520 0 {lab=VDD}
N 20 230 20 210 {lab=VN}
N 20 290 20 310 {lab=VSS}
N -20 260 -40 260 {lab=VN}
N 20 260 120 260 {lab=VSS}
N 420 230 420 210 {lab=VP}
N 420 290 420 310 {lab=NS}
N 380 260 360 260 {lab=VN}
N 420 260 520 260 {lab=VSS}
N 820 230 820 210 {lab=VP}
N 820 290 820 310 {lab=NS}
N 780 260 760 260 {lab=VN}
N 820 260 920 260 {lab=VSS}
N 1220 230 1220 210 {lab=VP}
N 1220 290 1220 310 {lab=NS}
N 1180 260 1160 260 {lab=VN}
N 1220 260 1320 260 {lab=VSS}
N 1620 230 1620 210 {lab=VP}
N 1620 290 1620 310 {lab=NS}
N 1580 260 1560 260 {lab=VN}
N 1620 260 1720 260 {lab=VSS}
N 400 490 400 470 {lab=NS}
N 400 550 400 570 {lab=VSS}
N 380 520 360 520 {lab=VSS}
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
C {devices/opin.sym} 4940 -60 0 0 {name=p1 lab=VB1}
C {devices/opin.sym} 4940 -20 0 0 {name=p2 lab=VB2}
C {devices/opin.sym} 4940 20 0 0 {name=p3 lab=IQ}
C {devices/iopin.sym} -260 -60 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -260 -20 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 50 0 1 {name=l2 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 50 0 1 {name=l6 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 360 0 0 0 {name=l7 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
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
C {devices/lab_pin.sym} 20 210 0 1 {name=l9 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 20 310 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 260 0 0 {name=l11 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 120 260 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=MN2_0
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
C {devices/lab_pin.sym} 420 210 0 1 {name=l13 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 420 310 0 1 {name=l14 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 360 260 0 0 {name=l15 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 520 260 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=MN2_1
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
C {devices/lab_pin.sym} 820 210 0 1 {name=l17 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 820 310 0 1 {name=l18 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 760 260 0 0 {name=l19 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 920 260 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=MN2_2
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
C {devices/lab_pin.sym} 1220 210 0 1 {name=l21 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 1220 310 0 1 {name=l22 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 1160 260 0 0 {name=l23 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 1320 260 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=MN2_3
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
C {devices/lab_pin.sym} 1620 210 0 1 {name=l25 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 1620 310 0 1 {name=l26 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 1560 260 0 0 {name=l27 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 1720 260 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 520 2 1 {name=RCORE
L=14
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 470 0 1 {name=l29 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 400 570 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 520 0 0 {name=l31 sig_type=std_logic lab=VSS}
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
C {devices/lab_pin.sym} 2020 -50 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 50 0 1 {name=l33 sig_type=std_logic lab=NSU}
C {devices/lab_pin.sym} 1960 0 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l35 sig_type=std_logic lab=VDD}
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
C {devices/lab_pin.sym} 2020 210 0 1 {name=l36 sig_type=std_logic lab=NSU}
C {devices/lab_pin.sym} 2020 310 0 1 {name=l37 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1960 260 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 260 0 1 {name=l39 sig_type=std_logic lab=VDD}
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
C {devices/lab_pin.sym} 2420 210 0 1 {name=l40 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 2420 310 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2360 260 0 0 {name=l42 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 2520 260 0 1 {name=l43 sig_type=std_logic lab=VSS}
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
C {devices/lab_pin.sym} 2420 470 0 1 {name=l44 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2360 520 0 0 {name=l46 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 2520 520 0 1 {name=l47 sig_type=std_logic lab=VSS}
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
C {devices/lab_pin.sym} 2820 -50 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 50 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2760 0 0 0 {name=l50 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 2920 0 0 1 {name=l51 sig_type=std_logic lab=VDD}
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
C {devices/lab_pin.sym} 2820 210 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 310 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2760 260 0 0 {name=l54 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 2920 260 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MP3
W=56
L=4
nf=14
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
C {devices/lab_pin.sym} 3220 -50 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 50 0 1 {name=l57 sig_type=std_logic lab=VB1}
C {devices/lab_pin.sym} 3160 0 0 0 {name=l58 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 3320 0 0 1 {name=l59 sig_type=std_logic lab=VDD}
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
C {devices/lab_pin.sym} 3220 210 0 1 {name=l60 sig_type=std_logic lab=VB1}
C {devices/lab_pin.sym} 3220 310 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3160 260 0 0 {name=l62 sig_type=std_logic lab=VB1}
C {devices/lab_pin.sym} 3320 260 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MP4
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -50 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3620 50 0 1 {name=l65 sig_type=std_logic lab=VB2}
C {devices/lab_pin.sym} 3560 0 0 0 {name=l66 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 3720 0 0 1 {name=l67 sig_type=std_logic lab=VDD}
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
C {devices/lab_pin.sym} 3620 210 0 1 {name=l68 sig_type=std_logic lab=VB2}
C {devices/lab_pin.sym} 3620 310 0 1 {name=l69 sig_type=std_logic lab=NR2}
C {devices/lab_pin.sym} 3560 260 0 0 {name=l70 sig_type=std_logic lab=VB2}
C {devices/lab_pin.sym} 3720 260 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 3600 520 2 1 {name=RR2
W=1
L=28
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3600 470 0 1 {name=l72 sig_type=std_logic lab=NR2}
C {devices/lab_pin.sym} 3600 570 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=MP5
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 -50 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4020 50 0 1 {name=l75 sig_type=std_logic lab=IQ}
C {devices/lab_pin.sym} 3960 0 0 0 {name=l76 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 4120 0 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/capa.sym} 4400 0 0 0 {name=CW_VP
m=1
value=5f}
C {devices/lab_pin.sym} 4400 -50 0 1 {name=l78 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 4400 50 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4600 0 0 0 {name=CW_VN
m=1
value=5f}
C {devices/lab_pin.sym} 4600 -50 0 1 {name=l80 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 4600 50 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4400 260 0 0 {name=CW_VB1
m=1
value=20f}
C {devices/lab_pin.sym} 4400 210 0 1 {name=l82 sig_type=std_logic lab=VB1}
C {devices/lab_pin.sym} 4400 310 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4600 260 0 0 {name=CW_VB2
m=1
value=20f}
C {devices/lab_pin.sym} 4600 210 0 1 {name=l84 sig_type=std_logic lab=VB2}
C {devices/lab_pin.sym} 4600 310 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4400 520 0 0 {name=CW_IQ
m=1
value=20f}
C {devices/lab_pin.sym} 4400 470 0 1 {name=l86 sig_type=std_logic lab=IQ}
C {devices/lab_pin.sym} 4400 570 0 1 {name=l87 sig_type=std_logic lab=VSS}
