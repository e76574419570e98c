** Sorted netlist lines of decap, taken from its first-cut sheet before it was
** drawn by hand. device_lines() in tests/test_sheets.py wrote them, and the test
** checks that the drawn sheet netlists to exactly these lines.
*.PININFO VDD:B VSS:B
.ends
.subckt decap VDD VSS
XCBYP VDD VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=36 m=36
XMCSN0 VSS NSN VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=1000 nf=200 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMCSN1 VSS NSN VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=1000 nf=200 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMCSN2 VSS NSN VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=1000 nf=200 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMCSN3 VSS NSN VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=1000 nf=200 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRSN VDD NSN sky130_fd_pr__res_generic_po W=10 L=0.8 m=1
