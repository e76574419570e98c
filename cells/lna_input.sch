v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DC BLOCK AND GATE FEED} -470 -250 0 0 0.4 0.4 {layer=4}
T {INPUT DEVICE} 100 180 0 0 0.4 0.4 {layer=4}
T {CASCODE} 440 -350 0 0 0.4 0.4 {layer=4}
T {WIRE ESTIMATES} 610 180 0 0 0.4 0.4 {layer=4}
T {wire estimate} -222 188 0 0 0.25 0.25 {}
T {2 x 30 x 30 um, 3.6 pF DC
block. About 18 ohm at
2.44 GHz, taken up in Lg} -470 -75 0 0 0.25 0.25 {}
T {About 12 kohm gate feed from
VB1, costs less than 0.1 dB of NF} -140 -70 0 0 0.25 0.25 {}
T {15 x 15 um, 0.45 pF.
Cgs + Cex near 0.6 pF
sets the noise and input
match at the power budget} -190 250 0 0 0.25 0.25 {}
T {About 49 mS at 4.8 mA
(gm/Id near 10), Cgs
about 0.14 pF} 100 220 0 0 0.25 0.25 {}
T {Same size as M1. Gate on VDD,
which is the bypassed RF ground} 440 -300 0 0 0.25 0.25 {}
N -480 -400 320 -400 {lab=VDD}
N 320 -400 320 -100 {lab=VDD}
N 320 -100 360 -100 {lab=VDD}
N -480 100 -370 100 {lab=IN}
N -310 100 -240 100 {lab=G}
N -240 100 -160 100 {lab=G}
N -160 100 0 100 {lab=G}
N 0 100 360 100 {lab=G}
N -240 100 -240 130 {lab=G}
N -240 190 -240 230 {lab=VSS}
N -160 50 -160 100 {lab=G}
N -160 -10 -160 -100 {lab=VB1}
N -160 -100 -480 -100 {lab=VB1}
N -180 20 -220 20 {lab=VSS}
N 0 100 0 120 {lab=G}
N 0 180 0 400 {lab=SRC}
N -480 400 0 400 {lab=SRC}
N 0 400 400 400 {lab=SRC}
N 400 130 400 400 {lab=SRC}
N 400 -70 400 0 {lab=N1}
N 400 0 400 70 {lab=N1}
N 400 0 580 0 {lab=N1}
N 580 60 580 100 {lab=VSS}
N 400 100 580 100 {lab=VSS}
N 580 100 580 500 {lab=VSS}
N 400 -100 800 -100 {lab=VSS}
N 400 -130 400 -200 {lab=X}
N 400 -200 800 -200 {lab=X}
N 800 -200 900 -200 {lab=X}
N 800 -140 800 -100 {lab=VSS}
N 800 -100 800 500 {lab=VSS}
N -480 500 580 500 {lab=VSS}
N 580 500 800 500 {lab=VSS}
C {devices/ipin.sym} -480 100 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -480 400 0 1 {name=p2 lab=SRC}
C {devices/opin.sym} 900 -200 0 0 {name=p3 lab=X}
C {devices/ipin.sym} -480 -100 0 0 {name=p4 lab=VB1}
C {devices/iopin.sym} -480 -400 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} -480 500 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -340 100 3 0 {name=CDC model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_wire.sym} -240 100 0 0 {name=l1 sig_type=std_logic lab=G}
C {sky130_fd_pr/res_high_po_0p35.sym} -160 20 2 1 {name=RB1
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -220 20 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 380 100 0 0 {name=M1
W=180
L=0.15
nf=36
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 150 0 0 {name=CEX model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 -100 0 0 {name=M2
W=180
L=0.15
nf=36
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
C {devices/lab_wire.sym} 580 0 0 0 {name=l3 sig_type=std_logic lab=N1}
C {devices/capa.sym} -240 160 0 0 {name=CW_G
m=1
value=5f}
C {devices/lab_pin.sym} -240 230 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 580 30 0 0 {name=CW_N1
m=1
value=5f}
C {devices/capa.sym} 800 -170 0 0 {name=CW_X
m=1
value=10f}
C {devices/ipin.sym} -480 -500 0 0 {name=p7 lab=LG}
