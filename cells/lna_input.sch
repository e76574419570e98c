v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DC BLOCK AND GATE FEED} -80 -150 0 0 0.4 0.4 {layer=4}
T {2 x 30 x 30 um, 3.6 pF DC block. About
18 ohm at 2.44 GHz, taken up in Lg} -60 75 0 0 0.25 0.25 {}
T {About 10 kohm gate feed from VB1,
costs less than 0.1 dB of NF} -60 335 0 0 0.25 0.25 {}
T {INPUT DEVICE} 320 -150 0 0 0.4 0.4 {layer=4}
T {About 49 mS at 4.8 mA (gm/Id near 10),
Cgs about 0.14 pF} 340 75 0 0 0.25 0.25 {}
T {15 x 15 um, 0.45 pF. Cgs + Cex near
0.6 pF sets the noise and input match
at the power budget} 340 335 0 0 0.25 0.25 {}
T {CASCODE} 720 -150 0 0 0.4 0.4 {layer=4}
T {Same size as M1. Gate on VDD, which is
the bypassed RF ground} 740 75 0 0 0.25 0.25 {}
T {WIRE ESTIMATES} 1120 -150 0 0 0.4 0.4 {layer=4}
T {wire estimate} 1140 75 0 0 0.25 0.25 {}
T {wire estimate} 1340 75 0 0 0.25 0.25 {}
T {wire estimate} 1140 335 0 0 0.25 0.25 {}
N 0 -30 0 -50 {lab=IN}
N 0 30 0 50 {lab=G}
N 0 230 0 210 {lab=G}
N 0 290 0 310 {lab=VB1}
N -20 260 -40 260 {lab=VSS}
N 420 -30 420 -50 {lab=N1}
N 420 30 420 50 {lab=SRC}
N 380 0 360 0 {lab=G}
N 420 0 520 0 {lab=VSS}
N 400 230 400 210 {lab=G}
N 400 290 400 310 {lab=SRC}
N 820 -30 820 -50 {lab=X}
N 820 30 820 50 {lab=N1}
N 780 0 760 0 {lab=VDD}
N 820 0 920 0 {lab=VSS}
N 1200 -30 1200 -50 {lab=G}
N 1200 30 1200 50 {lab=VSS}
N 1400 -30 1400 -50 {lab=N1}
N 1400 30 1400 50 {lab=VSS}
N 1200 230 1200 210 {lab=X}
N 1200 290 1200 310 {lab=VSS}
C {devices/ipin.sym} -260 -60 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} 1740 -60 0 0 {name=p2 lab=SRC}
C {devices/opin.sym} 1740 -20 0 0 {name=p3 lab=X}
C {devices/ipin.sym} -260 -20 0 0 {name=p4 lab=VB1}
C {devices/iopin.sym} -260 20 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} -260 60 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CDC model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 0 50 0 1 {name=l2 sig_type=std_logic lab=G}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 260 0 0 {name=RB1
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 210 0 1 {name=l3 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 0 310 0 1 {name=l4 sig_type=std_logic lab=VB1}
C {devices/lab_pin.sym} -40 260 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1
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
C {devices/lab_pin.sym} 420 -50 0 1 {name=l6 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 420 50 0 1 {name=l7 sig_type=std_logic lab=SRC}
C {devices/lab_pin.sym} 360 0 0 0 {name=l8 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 520 0 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 260 0 0 {name=CEX model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 210 0 1 {name=l10 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 400 310 0 1 {name=l11 sig_type=std_logic lab=SRC}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M2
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
C {devices/lab_pin.sym} 820 -50 0 1 {name=l12 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 820 50 0 1 {name=l13 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1200 0 0 0 {name=CW_G
m=1
value=5f}
C {devices/lab_pin.sym} 1200 -50 0 1 {name=l16 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1200 50 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1400 0 0 0 {name=CW_N1
m=1
value=5f}
C {devices/lab_pin.sym} 1400 -50 0 1 {name=l18 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1400 50 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1200 260 0 0 {name=CW_X
m=1
value=10f}
C {devices/lab_pin.sym} 1200 210 0 1 {name=l20 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1200 310 0 1 {name=l21 sig_type=std_logic lab=VSS}
