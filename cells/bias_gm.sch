v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {START-UP} -960 -860 0 0 0.4 0.4 {layer=4}
T {CONSTANT-GM CORE} -100 -860 0 0 0.4 0.4 {layer=4}
T {CORE GATE CAPS} 390 -200 0 0 0.4 0.4 {layer=4}
T {WIRE ESTIMATES} 4250 -470 0 0 0.4 0.4 {layer=4}
T {VB1 REPLICA} 4600 -880 0 0 0.4 0.4 {layer=4}
T {VB2 REPLICA} 4900 -880 0 0 0.4 0.4 {layer=4}
T {IQ OUTPUT} 5200 -880 0 0 0.4 0.4 {layer=4}
T {MS1A and MS1B, two long weak PMOS
in series, pull SU up. Two L = 8 devices
because the kit has no pfet_01v8 bin
at L = 20 for ss} -650 -680 0 0 0.25 0.25 {}
T {Drops SU once VN is
up and the core runs} -765 -240 0 0 0.25 0.25 {}
T {Pulls VP down
while VN is low} -390 -430 0 0 0.25 0.25 {}
T {About 29 uA
per branch} 0 -220 0 0 0.25 0.25 {}
T {Low-Vt core mirror at L = 4, so MN2C and the
units keep their headroom at 1.62 V. L = 8 put
about 35 pF on VP and the start-up overshot} 880 -690 0 0 0.25 0.25 {}
T {Cascode. Holds the drains of the K units off
the supply. 4 um fingers, because the kit has
no L = 1 bin for 2 um fingers} 830 -350 0 0 0.25 0.25 {}
T {K = 16 as separate units of MN1, so each unit has its own mismatch draw.
The large K lowers the core's gain on the mirror error} 1000 120 0 0 0.25 0.25 {}
T {Sets the
core gm} 3860 190 0 0 0.25 0.25 {}
T {Cascode bias, a quarter
of the core current} 3720 -690 0 0 0.25 0.25 {}
T {Narrow diode at L = 8,
VNC near 1 V} 4250 -250 0 0 0.25 0.25 {}
T {Keep the core gates quiet.
A core without start-up
stays off with these caps} 390 -160 0 0 0.25 0.25 {}
T {MP3 at 2.25 times the core branch,
about 4.8 mA in M1 at tt, up from
1.75 times for the noise figure at
ss_hot. MR1 is a diode replica of
M1, W 2.5 of 180 at the same L} 4600 -840 0 0 0.25 0.25 {}
T {MP4 at 1.5 times the core
branch. MR2 is a diode replica
of M3 at 1/50 of its width.
RR2 is R3 scaled up by 50} 4900 -840 0 0 0.25 0.25 {}
T {About 58 uA into the
notch DAC reference} 5200 -840 0 0 0.25 0.25 {}
N -1000 -700 -780 -700 {lab=VDD}
N -780 -700 -680 -700 {lab=VDD}
N -680 -700 -120 -700 {lab=VDD}
N -120 -700 -20 -700 {lab=VDD}
N -20 -700 280 -700 {lab=VDD}
N 280 -700 380 -700 {lab=VDD}
N 380 -700 720 -700 {lab=VDD}
N 720 -700 840 -700 {lab=VDD}
N 840 -700 4120 -700 {lab=VDD}
N 4120 -700 4240 -700 {lab=VDD}
N 4240 -700 4720 -700 {lab=VDD}
N 4720 -700 4820 -700 {lab=VDD}
N 4820 -700 5020 -700 {lab=VDD}
N 5020 -700 5120 -700 {lab=VDD}
N 5120 -700 5320 -700 {lab=VDD}
N 5320 -700 5420 -700 {lab=VDD}
N -1000 500 -880 500 {lab=VSS}
N -880 500 -780 500 {lab=VSS}
N -780 500 -580 500 {lab=VSS}
N -580 500 -120 500 {lab=VSS}
N -120 500 -20 500 {lab=VSS}
N -20 500 120 500 {lab=VSS}
N 120 500 280 500 {lab=VSS}
N 280 500 370 500 {lab=VSS}
N 370 500 3760 500 {lab=VSS}
N 3760 500 3840 500 {lab=VSS}
N 3840 500 3980 500 {lab=VSS}
N 3980 500 4120 500 {lab=VSS}
N 4120 500 4220 500 {lab=VSS}
N 4220 500 4550 500 {lab=VSS}
N 4550 500 4720 500 {lab=VSS}
N 4720 500 4830 500 {lab=VSS}
N 4830 500 4900 500 {lab=VSS}
N 4900 500 5020 500 {lab=VSS}
N 5020 500 5130 500 {lab=VSS}
N 5130 500 5200 500 {lab=VSS}
N 5200 500 5480 500 {lab=VSS}
N -780 -700 -780 -670 {lab=VDD}
N -780 -610 -780 -570 {lab=NSU}
N -780 -570 -780 -530 {lab=NSU}
N -820 -640 -880 -640 {lab=VSS}
N -880 -640 -880 -500 {lab=VSS}
N -820 -500 -880 -500 {lab=VSS}
N -880 -500 -880 -300 {lab=VSS}
N -880 -300 -880 500 {lab=VSS}
N -780 -640 -680 -640 {lab=VDD}
N -680 -640 -680 -700 {lab=VDD}
N -780 -500 -680 -500 {lab=VDD}
N -680 -500 -680 -640 {lab=VDD}
N -780 -470 -780 -400 {lab=SU}
N -780 -400 -780 -330 {lab=SU}
N -780 -400 -700 -400 {lab=SU}
N -700 -400 -620 -400 {lab=SU}
N -780 -300 -880 -300 {lab=VSS}
N -780 -270 -780 500 {lab=VSS}
N -580 -430 -580 -520 {lab=VP}
N -580 -370 -580 -330 {lab=VSS}
N -580 -330 -580 500 {lab=VSS}
N -580 -400 -480 -400 {lab=VSS}
N -480 -400 -480 -330 {lab=VSS}
N -480 -330 -580 -330 {lab=VSS}
N -740 -300 -400 -300 {lab=VN}
N -400 -300 -400 -450 {lab=VN}
N -400 -450 -200 -450 {lab=VN}
N -200 -450 -20 -450 {lab=VN}
N -580 -520 40 -520 {lab=VP}
N 40 -520 220 -520 {lab=VP}
N 220 -520 500 -520 {lab=VP}
N 500 -520 660 -520 {lab=VP}
N 660 -520 720 -520 {lab=VP}
N 720 -520 4060 -520 {lab=VP}
N 4060 -520 4550 -520 {lab=VP}
N 4550 -520 4660 -520 {lab=VP}
N 4660 -520 4960 -520 {lab=VP}
N 4960 -520 5260 -520 {lab=VP}
N -20 -700 -20 -670 {lab=VDD}
N 20 -640 40 -640 {lab=VP}
N 40 -640 40 -520 {lab=VP}
N -20 -640 -120 -640 {lab=VDD}
N -120 -640 -120 -700 {lab=VDD}
N -20 -610 -20 -450 {lab=VN}
N -20 -450 -20 -400 {lab=VN}
N -20 -400 -20 -330 {lab=VN}
N 20 -300 60 -300 {lab=VN}
N 60 -300 60 -400 {lab=VN}
N 60 -400 -20 -400 {lab=VN}
N -20 -270 -20 500 {lab=VSS}
N -20 -300 -120 -300 {lab=VSS}
N -120 -300 -120 500 {lab=VSS}
N 60 -400 120 -400 {lab=VN}
N 120 -400 200 -400 {lab=VN}
N 200 -400 600 -400 {lab=VN}
N 600 -400 600 0 {lab=VN}
N 120 -340 120 500 {lab=VSS}
N 200 -400 200 -250 {lab=VN}
N 200 -250 240 -250 {lab=VN}
N 280 -280 280 -320 {lab=VSS}
N 280 -320 370 -320 {lab=VSS}
N 370 -320 370 -250 {lab=VSS}
N 280 -250 370 -250 {lab=VSS}
N 370 -250 370 500 {lab=VSS}
N 280 -220 280 500 {lab=VSS}
N 280 -700 280 -670 {lab=VDD}
N 240 -640 220 -640 {lab=VP}
N 220 -640 220 -520 {lab=VP}
N 280 -610 280 -580 {lab=VDD}
N 280 -580 380 -580 {lab=VDD}
N 380 -580 380 -640 {lab=VDD}
N 280 -640 380 -640 {lab=VDD}
N 380 -640 380 -700 {lab=VDD}
N 720 -700 720 -670 {lab=VDD}
N 680 -640 660 -640 {lab=VP}
N 660 -640 660 -520 {lab=VP}
N 720 -640 840 -640 {lab=VDD}
N 840 -640 840 -700 {lab=VDD}
N 720 -610 720 -520 {lab=VP}
N 720 -520 720 -330 {lab=VP}
N 720 -300 680 -300 {lab=VSS}
N 720 -270 720 -150 {lab=D2}
N 760 -300 800 -300 {lab=VNC}
N 800 -300 800 -380 {lab=VNC}
N 800 -380 900 -380 {lab=VNC}
N 900 -380 3980 -380 {lab=VNC}
N 3980 -380 4060 -380 {lab=VNC}
N 720 -150 880 -150 {lab=D2}
N 880 -150 1020 -150 {lab=D2}
N 1020 -150 1200 -150 {lab=D2}
N 1200 -150 1380 -150 {lab=D2}
N 1380 -150 1560 -150 {lab=D2}
N 1560 -150 1740 -150 {lab=D2}
N 1740 -150 1920 -150 {lab=D2}
N 1920 -150 2100 -150 {lab=D2}
N 2100 -150 2280 -150 {lab=D2}
N 2280 -150 2460 -150 {lab=D2}
N 2460 -150 2640 -150 {lab=D2}
N 2640 -150 2820 -150 {lab=D2}
N 2820 -150 3000 -150 {lab=D2}
N 3000 -150 3180 -150 {lab=D2}
N 3180 -150 3360 -150 {lab=D2}
N 3360 -150 3540 -150 {lab=D2}
N 3540 -150 3720 -150 {lab=D2}
N 600 0 960 0 {lab=VN}
N 960 0 1140 0 {lab=VN}
N 1140 0 1320 0 {lab=VN}
N 1320 0 1500 0 {lab=VN}
N 1500 0 1680 0 {lab=VN}
N 1680 0 1860 0 {lab=VN}
N 1860 0 2040 0 {lab=VN}
N 2040 0 2220 0 {lab=VN}
N 2220 0 2400 0 {lab=VN}
N 2400 0 2580 0 {lab=VN}
N 2580 0 2760 0 {lab=VN}
N 2760 0 2940 0 {lab=VN}
N 2940 0 3120 0 {lab=VN}
N 3120 0 3300 0 {lab=VN}
N 3300 0 3480 0 {lab=VN}
N 3480 0 3660 0 {lab=VN}
N 1020 60 1200 60 {lab=NS}
N 1200 60 1380 60 {lab=NS}
N 1380 60 1560 60 {lab=NS}
N 1560 60 1740 60 {lab=NS}
N 1740 60 1920 60 {lab=NS}
N 1920 60 2100 60 {lab=NS}
N 2100 60 2280 60 {lab=NS}
N 2280 60 2460 60 {lab=NS}
N 2460 60 2640 60 {lab=NS}
N 2640 60 2820 60 {lab=NS}
N 2820 60 3000 60 {lab=NS}
N 3000 60 3180 60 {lab=NS}
N 3180 60 3360 60 {lab=NS}
N 3360 60 3540 60 {lab=NS}
N 3540 60 3720 60 {lab=NS}
N 3720 60 3780 60 {lab=NS}
N 3780 60 3840 60 {lab=NS}
N 1020 -90 1020 -150 {lab=D2}
N 980 -60 960 -60 {lab=VN}
N 960 -60 960 0 {lab=VN}
N 1020 -30 1020 60 {lab=NS}
N 1020 -60 1120 -60 {lab=VSS}
N 1200 -90 1200 -150 {lab=D2}
N 1160 -60 1140 -60 {lab=VN}
N 1140 -60 1140 0 {lab=VN}
N 1200 -30 1200 60 {lab=NS}
N 1200 -60 1300 -60 {lab=VSS}
N 1380 -90 1380 -150 {lab=D2}
N 1340 -60 1320 -60 {lab=VN}
N 1320 -60 1320 0 {lab=VN}
N 1380 -30 1380 60 {lab=NS}
N 1380 -60 1480 -60 {lab=VSS}
N 1560 -90 1560 -150 {lab=D2}
N 1520 -60 1500 -60 {lab=VN}
N 1500 -60 1500 0 {lab=VN}
N 1560 -30 1560 60 {lab=NS}
N 1560 -60 1660 -60 {lab=VSS}
N 1740 -90 1740 -150 {lab=D2}
N 1700 -60 1680 -60 {lab=VN}
N 1680 -60 1680 0 {lab=VN}
N 1740 -30 1740 60 {lab=NS}
N 1740 -60 1840 -60 {lab=VSS}
N 1920 -90 1920 -150 {lab=D2}
N 1880 -60 1860 -60 {lab=VN}
N 1860 -60 1860 0 {lab=VN}
N 1920 -30 1920 60 {lab=NS}
N 1920 -60 2020 -60 {lab=VSS}
N 2100 -90 2100 -150 {lab=D2}
N 2060 -60 2040 -60 {lab=VN}
N 2040 -60 2040 0 {lab=VN}
N 2100 -30 2100 60 {lab=NS}
N 2100 -60 2200 -60 {lab=VSS}
N 2280 -90 2280 -150 {lab=D2}
N 2240 -60 2220 -60 {lab=VN}
N 2220 -60 2220 0 {lab=VN}
N 2280 -30 2280 60 {lab=NS}
N 2280 -60 2380 -60 {lab=VSS}
N 2460 -90 2460 -150 {lab=D2}
N 2420 -60 2400 -60 {lab=VN}
N 2400 -60 2400 0 {lab=VN}
N 2460 -30 2460 60 {lab=NS}
N 2460 -60 2560 -60 {lab=VSS}
N 2640 -90 2640 -150 {lab=D2}
N 2600 -60 2580 -60 {lab=VN}
N 2580 -60 2580 0 {lab=VN}
N 2640 -30 2640 60 {lab=NS}
N 2640 -60 2740 -60 {lab=VSS}
N 2820 -90 2820 -150 {lab=D2}
N 2780 -60 2760 -60 {lab=VN}
N 2760 -60 2760 0 {lab=VN}
N 2820 -30 2820 60 {lab=NS}
N 2820 -60 2920 -60 {lab=VSS}
N 3000 -90 3000 -150 {lab=D2}
N 2960 -60 2940 -60 {lab=VN}
N 2940 -60 2940 0 {lab=VN}
N 3000 -30 3000 60 {lab=NS}
N 3000 -60 3100 -60 {lab=VSS}
N 3180 -90 3180 -150 {lab=D2}
N 3140 -60 3120 -60 {lab=VN}
N 3120 -60 3120 0 {lab=VN}
N 3180 -30 3180 60 {lab=NS}
N 3180 -60 3280 -60 {lab=VSS}
N 3360 -90 3360 -150 {lab=D2}
N 3320 -60 3300 -60 {lab=VN}
N 3300 -60 3300 0 {lab=VN}
N 3360 -30 3360 60 {lab=NS}
N 3360 -60 3460 -60 {lab=VSS}
N 3540 -90 3540 -150 {lab=D2}
N 3500 -60 3480 -60 {lab=VN}
N 3480 -60 3480 0 {lab=VN}
N 3540 -30 3540 60 {lab=NS}
N 3540 -60 3640 -60 {lab=VSS}
N 3720 -90 3720 -150 {lab=D2}
N 3680 -60 3660 -60 {lab=VN}
N 3660 -60 3660 0 {lab=VN}
N 3720 -30 3720 60 {lab=NS}
N 3720 -60 3820 -60 {lab=VSS}
N 3840 60 3840 100 {lab=NS}
N 3820 130 3760 130 {lab=VSS}
N 3760 130 3760 500 {lab=VSS}
N 3840 160 3840 500 {lab=VSS}
N 4120 -700 4120 -670 {lab=VDD}
N 4080 -640 4060 -640 {lab=VP}
N 4060 -640 4060 -520 {lab=VP}
N 4120 -640 4240 -640 {lab=VDD}
N 4240 -640 4240 -700 {lab=VDD}
N 4120 -610 4120 -380 {lab=VNC}
N 4120 -380 4120 -330 {lab=VNC}
N 4080 -300 4060 -300 {lab=VNC}
N 4060 -300 4060 -380 {lab=VNC}
N 4060 -380 4120 -380 {lab=VNC}
N 4120 -270 4120 500 {lab=VSS}
N 4120 -300 4220 -300 {lab=VSS}
N 4220 -300 4220 500 {lab=VSS}
N 3980 -320 3980 500 {lab=VSS}
N 4550 -460 4550 500 {lab=VSS}
N 4720 -700 4720 -670 {lab=VDD}
N 4680 -640 4660 -640 {lab=VP}
N 4660 -640 4660 -520 {lab=VP}
N 4720 -640 4820 -640 {lab=VDD}
N 4820 -640 4820 -700 {lab=VDD}
N 4720 -610 4720 -480 {lab=VB1}
N 4720 -480 4720 -360 {lab=VB1}
N 4720 -360 4720 -330 {lab=VB1}
N 4680 -300 4660 -300 {lab=VB1}
N 4660 -300 4660 -360 {lab=VB1}
N 4660 -360 4720 -360 {lab=VB1}
N 4720 -270 4720 500 {lab=VSS}
N 4720 -300 4830 -300 {lab=VSS}
N 4830 -300 4830 500 {lab=VSS}
N 4720 -480 4900 -480 {lab=VB1}
N 4900 -480 5600 -480 {lab=VB1}
N 4900 -420 4900 500 {lab=VSS}
N 5020 -700 5020 -670 {lab=VDD}
N 4980 -640 4960 -640 {lab=VP}
N 4960 -640 4960 -520 {lab=VP}
N 5020 -640 5120 -640 {lab=VDD}
N 5120 -640 5120 -700 {lab=VDD}
N 5020 -610 5020 -400 {lab=VB2}
N 5020 -400 5020 -360 {lab=VB2}
N 5020 -360 5020 -330 {lab=VB2}
N 4980 -300 4960 -300 {lab=VB2}
N 4960 -300 4960 -360 {lab=VB2}
N 4960 -360 5020 -360 {lab=VB2}
N 5020 -300 5130 -300 {lab=VSS}
N 5130 -300 5130 500 {lab=VSS}
N 5020 -270 5020 -230 {lab=NR2}
N 5020 -230 5020 -190 {lab=NR2}
N 5020 -130 5020 500 {lab=VSS}
N 5020 -400 5200 -400 {lab=VB2}
N 5200 -400 5600 -400 {lab=VB2}
N 5200 -340 5200 500 {lab=VSS}
N 5320 -700 5320 -670 {lab=VDD}
N 5280 -640 5260 -640 {lab=VP}
N 5260 -640 5260 -520 {lab=VP}
N 5320 -640 5420 -640 {lab=VDD}
N 5420 -640 5420 -700 {lab=VDD}
N 5320 -610 5320 -580 {lab=IQ}
N 5320 -580 5480 -580 {lab=IQ}
N 5480 -580 5600 -580 {lab=IQ}
N 5480 -520 5480 500 {lab=VSS}
C {devices/opin.sym} 5600 -480 0 0 {name=p1 lab=VB1}
C {devices/opin.sym} 5600 -400 0 0 {name=p2 lab=VB2}
C {devices/opin.sym} 5600 -580 0 0 {name=p3 lab=IQ}
C {devices/iopin.sym} -1000 -700 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -1000 500 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -640 0 1 {name=MP1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -640 0 0 {name=MP2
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
C {devices/lab_wire.sym} 500 -520 0 0 {name=l1 sig_type=std_logic lab=VP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 -640 0 0 {name=MPB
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
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 1 {name=MN1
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
C {devices/lab_wire.sym} -200 -450 0 0 {name=l2 sig_type=std_logic lab=VN}
C {sky130_fd_pr/nfet_01v8.sym} 740 -300 0 1 {name=MN2C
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
C {devices/lab_pin.sym} 680 -300 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 900 -380 0 0 {name=l4 sig_type=std_logic lab=VNC}
C {devices/lab_wire.sym} 880 -150 0 0 {name=l5 sig_type=std_logic lab=D2}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -300 0 0 {name=MNB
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
C {sky130_fd_pr/res_high_po_1p41.sym} 3840 130 2 1 {name=RCORE
L=23.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_wire.sym} 3780 60 0 0 {name=l6 sig_type=std_logic lab=NS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -60 0 0 {name=MN2_0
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
C {devices/lab_wire.sym} 1120 -60 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -60 0 0 {name=MN2_1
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
C {devices/lab_wire.sym} 1300 -60 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -60 0 0 {name=MN2_2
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
C {devices/lab_wire.sym} 1480 -60 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -60 0 0 {name=MN2_3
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
C {devices/lab_wire.sym} 1660 -60 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -60 0 0 {name=MN2_4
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
C {devices/lab_wire.sym} 1840 -60 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -60 0 0 {name=MN2_5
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
C {devices/lab_wire.sym} 2020 -60 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -60 0 0 {name=MN2_6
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
C {devices/lab_wire.sym} 2200 -60 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -60 0 0 {name=MN2_7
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
C {devices/lab_wire.sym} 2380 -60 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2440 -60 0 0 {name=MN2_8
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
C {devices/lab_wire.sym} 2560 -60 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2620 -60 0 0 {name=MN2_9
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
C {devices/lab_wire.sym} 2740 -60 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -60 0 0 {name=MN2_10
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
C {devices/lab_wire.sym} 2920 -60 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2980 -60 0 0 {name=MN2_11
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
C {devices/lab_wire.sym} 3100 -60 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3160 -60 0 0 {name=MN2_12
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
C {devices/lab_wire.sym} 3280 -60 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3340 -60 0 0 {name=MN2_13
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
C {devices/lab_wire.sym} 3460 -60 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3520 -60 0 0 {name=MN2_14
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
C {devices/lab_wire.sym} 3640 -60 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -60 0 0 {name=MN2_15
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
C {devices/lab_wire.sym} 3820 -60 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -800 -640 0 0 {name=MS1A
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
C {devices/lab_wire.sym} -780 -570 0 0 {name=l23 sig_type=std_logic lab=NSU}
C {sky130_fd_pr/pfet_01v8.sym} -800 -500 0 0 {name=MS1B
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
C {devices/lab_wire.sym} -700 -400 0 0 {name=l24 sig_type=std_logic lab=SU}
C {sky130_fd_pr/nfet_01v8.sym} -760 -300 0 1 {name=MS2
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
C {sky130_fd_pr/nfet_01v8.sym} -600 -400 0 0 {name=MS3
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
C {sky130_fd_pr/pfet_01v8.sym} 260 -640 0 0 {name=MCP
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
C {sky130_fd_pr/nfet_01v8.sym} 260 -250 0 0 {name=MCN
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4700 -640 0 0 {name=MP3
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
C {sky130_fd_pr/nfet_01v8.sym} 4700 -300 0 0 {name=MR1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5000 -640 0 0 {name=MP4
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
C {sky130_fd_pr/nfet_01v8.sym} 5000 -300 0 0 {name=MR2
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
C {devices/lab_wire.sym} 5020 -230 0 0 {name=l25 sig_type=std_logic lab=NR2}
C {sky130_fd_pr/res_generic_po.sym} 5020 -160 2 1 {name=RR2
W=1
L=28
model=res_generic_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5300 -640 0 0 {name=MP5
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
C {devices/capa.sym} 4550 -490 0 0 {name=CW_VP
m=1
value=5f}
C {devices/capa.sym} 120 -370 0 0 {name=CW_VN
m=1
value=5f}
C {devices/capa.sym} 4900 -450 0 0 {name=CW_VB1
m=1
value=20f}
C {devices/capa.sym} 5200 -370 0 0 {name=CW_VB2
m=1
value=20f}
C {devices/capa.sym} 5480 -550 0 0 {name=CW_IQ
m=1
value=20f}
C {devices/capa.sym} 3980 -350 0 0 {name=CW_VNC
m=1
value=5f}
C {devices/ipin.sym} -1000 -800 0 0 {name=p6 lab=EN}
