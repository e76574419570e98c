v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BYPASS} 20 -320 0 0 0.4 0.4 {layer=4}
T {SNUBBER} 440 -320 0 0 0.4 0.4 {layer=4}
T {36 units of 30 x 30 um, about 65 pF,
undamped. Under 1 ohm at 2.44 GHz for
the coil returns and cascode gates} 90 50 0 0 0.25 0.25 {}
T {About 4 ohm in series with the MOS caps.
Kept apart from the bypass, which a series
resistor would lift to about 8 ohm at 2.44 GHz} 540 -170 0 0 0.25 0.25 {}
T {4 x W = 1000, L = 8, about 250 pF of gate. Damps the
1 nH bond wire resonance near 0.6 GHz. Four devices,
because the kit has no model bin above about 1000 um} 600 230 0 0 0.25 0.25 {}
N -40 -200 60 -200 {lab=VDD}
N 60 -200 440 -200 {lab=VDD}
N 60 -200 60 -30 {lab=VDD}
N 440 -200 440 -130 {lab=VDD}
N -40 200 60 200 {lab=VSS}
N 60 200 640 200 {lab=VSS}
N 640 200 720 200 {lab=VSS}
N 720 200 840 200 {lab=VSS}
N 840 200 920 200 {lab=VSS}
N 920 200 1040 200 {lab=VSS}
N 1040 200 1120 200 {lab=VSS}
N 1120 200 1240 200 {lab=VSS}
N 1240 200 1320 200 {lab=VSS}
N 60 30 60 200 {lab=VSS}
N 440 -70 440 0 {lab=NSN}
N 440 0 520 0 {lab=NSN}
N 520 0 580 0 {lab=NSN}
N 580 0 780 0 {lab=NSN}
N 780 0 980 0 {lab=NSN}
N 980 0 1180 0 {lab=NSN}
N 580 0 580 80 {lab=NSN}
N 580 80 600 80 {lab=NSN}
N 640 50 640 30 {lab=VSS}
N 640 30 720 30 {lab=VSS}
N 720 30 720 80 {lab=VSS}
N 640 80 720 80 {lab=VSS}
N 720 80 720 200 {lab=VSS}
N 640 110 640 200 {lab=VSS}
N 780 0 780 80 {lab=NSN}
N 780 80 800 80 {lab=NSN}
N 840 50 840 30 {lab=VSS}
N 840 30 920 30 {lab=VSS}
N 920 30 920 80 {lab=VSS}
N 840 80 920 80 {lab=VSS}
N 920 80 920 200 {lab=VSS}
N 840 110 840 200 {lab=VSS}
N 980 0 980 80 {lab=NSN}
N 980 80 1000 80 {lab=NSN}
N 1040 50 1040 30 {lab=VSS}
N 1040 30 1120 30 {lab=VSS}
N 1120 30 1120 80 {lab=VSS}
N 1040 80 1120 80 {lab=VSS}
N 1120 80 1120 200 {lab=VSS}
N 1040 110 1040 200 {lab=VSS}
N 1180 0 1180 80 {lab=NSN}
N 1180 80 1200 80 {lab=NSN}
N 1240 50 1240 30 {lab=VSS}
N 1240 30 1320 30 {lab=VSS}
N 1320 30 1320 80 {lab=VSS}
N 1240 80 1320 80 {lab=VSS}
N 1320 80 1320 200 {lab=VSS}
N 1240 110 1240 200 {lab=VSS}
C {devices/iopin.sym} -40 -200 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -40 200 0 1 {name=p2 lab=VSS}
C {devices/lab_wire.sym} 520 0 0 0 {name=l1 sig_type=std_logic lab=NSN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 0 0 0 {name=CBYP model=cap_mim_m3_1 W=30 L=30 MF=36 spiceprefix=X}
C {sky130_fd_pr/res_generic_po.sym} 440 -100 2 1 {name=RSN
W=10
L=0.8
model=res_generic_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 620 80 0 0 {name=MCSN0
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
C {sky130_fd_pr/nfet_01v8.sym} 820 80 0 0 {name=MCSN1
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
C {sky130_fd_pr/nfet_01v8.sym} 1020 80 0 0 {name=MCSN2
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
C {sky130_fd_pr/nfet_01v8.sym} 1220 80 0 0 {name=MCSN3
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
