v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {X LOAD} -80 -150 0 0 0.4 0.4 {layer=4}
T {About 190 ohm on X. Holds the port to
X gain near +16 dB and bounds the
swing into stage 2} -60 75 0 0 0.25 0.25 {}
T {30 x 30 um, 1.8 pF. Resonates X at
2.44 GHz with Ld1 and the inductive
notch branch} -60 335 0 0 0.25 0.25 {}
T {COUPLING AND GATE FEED} 320 -150 0 0 0.4 0.4 {layer=4}
T {25 x 25 um, 1.25 pF into M3, small
loss against Cgs3} 340 75 0 0 0.25 0.25 {}
T {Gate feed from VB2, same as RB1} 340 335 0 0 0.25 0.25 {}
T {GAIN DEVICE} 720 -150 0 0 0.4 0.4 {layer=4}
T {2.5 mA, gm about 28 mS} 740 75 0 0 0.25 0.25 {}
T {About 27 ohm of degeneration for the
stage 2 1 dB point} 740 335 0 0 0.25 0.25 {}
T {CASCODE} 1120 -150 0 0 0.4 0.4 {layer=4}
T {Same size as M3} 1140 75 0 0 0.25 0.25 {}
T {OUTPUT MATCH} 1520 -150 0 0 0.4 0.4 {layer=4}
T {14 x 14 um, 0.39 pF. Series arm of the
L match from D2 (Ld2 shunt) to 50 ohm} 1540 75 0 0 0.25 0.25 {}
T {WIRE ESTIMATES} 1920 -150 0 0 0.4 0.4 {layer=4}
T {wire estimate} 1940 75 0 0 0.25 0.25 {}
T {wire estimate} 2140 75 0 0 0.25 0.25 {}
T {wire estimate} 1940 335 0 0 0.25 0.25 {}
T {wire estimate} 2140 335 0 0 0.25 0.25 {}
T {wire estimate} 1940 595 0 0 0.25 0.25 {}
N 0 -30 0 -50 {lab=VDD}
N 0 30 0 50 {lab=IN}
N -20 0 -40 0 {lab=VSS}
N 0 230 0 210 {lab=IN}
N 0 290 0 310 {lab=VSS}
N 400 -30 400 -50 {lab=IN}
N 400 30 400 50 {lab=G3}
N 400 230 400 210 {lab=G3}
N 400 290 400 310 {lab=VB2}
N 380 260 360 260 {lab=VSS}
N 820 -30 820 -50 {lab=N3}
N 820 30 820 50 {lab=S3}
N 780 0 760 0 {lab=G3}
N 820 0 920 0 {lab=VSS}
N 800 230 800 210 {lab=S3}
N 800 290 800 310 {lab=VSS}
N 1220 -30 1220 -50 {lab=D2}
N 1220 30 1220 50 {lab=N3}
N 1180 0 1160 0 {lab=VDD}
N 1220 0 1320 0 {lab=VSS}
N 1600 -30 1600 -50 {lab=D2}
N 1600 30 1600 50 {lab=OUT}
N 2000 -30 2000 -50 {lab=IN}
N 2000 30 2000 50 {lab=VSS}
N 2200 -30 2200 -50 {lab=G3}
N 2200 30 2200 50 {lab=VSS}
N 2000 230 2000 210 {lab=N3}
N 2000 290 2000 310 {lab=VSS}
N 2200 230 2200 210 {lab=D2}
N 2200 290 2200 310 {lab=VSS}
N 2000 490 2000 470 {lab=OUT}
N 2000 550 2000 570 {lab=VSS}
C {devices/ipin.sym} -260 -60 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} 2540 -60 0 0 {name=p2 lab=D2}
C {devices/opin.sym} 2540 -20 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} -260 -20 0 0 {name=p4 lab=VB2}
C {devices/iopin.sym} -260 20 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} -260 60 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=RX
L=2
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 50 0 1 {name=l2 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=CX model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 210 0 1 {name=l4 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 0 310 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CC model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -50 0 1 {name=l6 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 400 50 0 1 {name=l7 sig_type=std_logic lab=G3}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 260 0 0 {name=RB2
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 210 0 1 {name=l8 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 400 310 0 1 {name=l9 sig_type=std_logic lab=VB2}
C {devices/lab_pin.sym} 360 260 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3
W=130
L=0.15
nf=26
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
C {devices/lab_pin.sym} 820 -50 0 1 {name=l11 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 820 50 0 1 {name=l12 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 760 0 0 0 {name=l13 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 920 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 800 260 2 1 {name=R3
W=5
L=2.8
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 210 0 1 {name=l15 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 800 310 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4
W=130
L=0.15
nf=26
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
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l17 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l18 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=CO model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -50 0 1 {name=l21 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1600 50 0 1 {name=l22 sig_type=std_logic lab=OUT}
C {devices/capa.sym} 2000 0 0 0 {name=CW_IN
m=1
value=10f}
C {devices/lab_pin.sym} 2000 -50 0 1 {name=l23 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 2000 50 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2200 0 0 0 {name=CW_G3
m=1
value=5f}
C {devices/lab_pin.sym} 2200 -50 0 1 {name=l25 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 2200 50 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2000 260 0 0 {name=CW_N3
m=1
value=5f}
C {devices/lab_pin.sym} 2000 210 0 1 {name=l27 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 2000 310 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2200 260 0 0 {name=CW_D2
m=1
value=10f}
C {devices/lab_pin.sym} 2200 210 0 1 {name=l29 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 2200 310 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2000 520 0 0 {name=CW_OUT
m=1
value=5f}
C {devices/lab_pin.sym} 2000 470 0 1 {name=l31 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2000 570 0 1 {name=l32 sig_type=std_logic lab=VSS}
