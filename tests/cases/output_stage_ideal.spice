* Output stage of ideal elements with the values of OUTPUT_TRUE in test_fit.py

.subckt stage IN D2 OUT
RX2 IN 0 250
CX2 IN 0 1.4p
CC IN G3 0.8p
RB2 G3 0 12.5k
CGD3 G3 N3 0.15p
GM3 N3 0 G3 0 20m
CN3 N3 0 0.4p
GM4 D2 N3 0 N3 80m
RDS4 D2 N3 333.3333333
CD2 D2 0 80f
RD2 D2 0 1428.571429
CO D2 OUT 0.35p
COUT OUT 0 0.45p
.ends stage

* Each copy is driven at one port, with the other two held at ground.
VA1 INA 0 dc 0 ac 1
VA2 D2A 0 dc 0 ac 0
VA3 OUTA 0 dc 0 ac 0
XA INA D2A OUTA stage

VB1 INB 0 dc 0 ac 0
VB2 D2B 0 dc 0 ac 1
VB3 OUTB 0 dc 0 ac 0
XB INB D2B OUTB stage

VC1 INC 0 dc 0 ac 0
VC2 D2C 0 dc 0 ac 0
VC3 OUTC 0 dc 0 ac 1
XC INC D2C OUTC stage

.control
set num_threads=1
set filetype=ascii
ac lin 45 1g 3.2g
write ideal.raw i(va1) i(va2) i(va3) i(vb1) i(vb2) i(vb3) i(vc1) i(vc2) i(vc3)
.endc
.end
