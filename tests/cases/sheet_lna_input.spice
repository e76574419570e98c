** Sorted netlist lines of lna_input, taken from its first-cut sheet before it was
** drawn by hand. device_lines() in tests/test_sheets.py wrote them, and the test
** checks that the drawn sheet netlists to exactly these lines.
*.PININFO IN:I SRC:B X:O VB1:I VDD:B VSS:B
.ends
.subckt lna_input IN SRC X VB1 VDD VSS
CW_G G VSS 5f m=1
CW_N1 N1 VSS 5f m=1
CW_X X VSS 10f m=1
XCDC IN G sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=2 m=2
XCEX G SRC sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 m=1
XM1 N1 G SRC VSS sky130_fd_pr__nfet_01v8 L=0.15 W=180 nf=36 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 X VDD N1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=180 nf=36 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRB1 VB1 G VSS sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
