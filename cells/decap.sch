v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BYPASS} -80 -150 0 0 0.4 0.4 {layer=4}
T {36 x 30 x 30 um, about 65 pF,
undamped. Under 1 ohm at 2.44 GHz for
the coil returns and cascode gates} -60 75 0 0 0.25 0.25 {}
T {SNUBBER} 320 -150 0 0 0.4 0.4 {layer=4}
T {About 4 ohm in series with the MOS
caps} 340 75 0 0 0.25 0.25 {}
T {4 x W=1000 L=8, about 250 pF of gate.
Damps the 1 nH bond wire resonance
near 0.6 GHz} 340 335 0 0 0.25 0.25 {}
N 0 -30 0 -50 {lab=VDD}
N 0 30 0 50 {lab=VSS}
N 400 -30 400 -50 {lab=VDD}
N 400 30 400 50 {lab=NSN}
N 420 230 420 210 {lab=VSS}
N 420 290 420 310 {lab=VSS}
N 380 260 360 260 {lab=NSN}
N 420 260 520 260 {lab=VSS}
N 820 230 820 210 {lab=VSS}
N 820 290 820 310 {lab=VSS}
N 780 260 760 260 {lab=NSN}
N 820 260 920 260 {lab=VSS}
N 1220 230 1220 210 {lab=VSS}
N 1220 290 1220 310 {lab=VSS}
N 1180 260 1160 260 {lab=NSN}
N 1220 260 1320 260 {lab=VSS}
N 1620 230 1620 210 {lab=VSS}
N 1620 290 1620 310 {lab=VSS}
N 1580 260 1560 260 {lab=NSN}
N 1620 260 1720 260 {lab=VSS}
C {devices/iopin.sym} -260 -60 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -260 -20 0 1 {name=p2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CBYP model=cap_mim_m3_1 W=30 L=30 MF=36 spiceprefix=X}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 50 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 400 0 2 1 {name=RSN
W=10
L=0.8
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -50 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 50 0 1 {name=l4 sig_type=std_logic lab=NSN}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=MCSN0
W=1000
L=8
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
C {devices/lab_pin.sym} 420 210 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 310 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 260 0 0 {name=l7 sig_type=std_logic lab=NSN}
C {devices/lab_pin.sym} 520 260 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=MCSN1
W=1000
L=8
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
C {devices/lab_pin.sym} 820 210 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 310 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 260 0 0 {name=l11 sig_type=std_logic lab=NSN}
C {devices/lab_pin.sym} 920 260 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=MCSN2
W=1000
L=8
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
C {devices/lab_pin.sym} 1220 210 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 310 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 260 0 0 {name=l15 sig_type=std_logic lab=NSN}
C {devices/lab_pin.sym} 1320 260 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=MCSN3
W=1000
L=8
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
C {devices/lab_pin.sym} 1620 210 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 310 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1560 260 0 0 {name=l19 sig_type=std_logic lab=NSN}
C {devices/lab_pin.sym} 1720 260 0 1 {name=l20 sig_type=std_logic lab=VSS}
