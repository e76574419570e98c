* pienotch-lna input 1 dB compression point at 2.44 GHz
.include spice/coil.spice
.include spice/pienotch_lna.spice
.include benches/fixture.spice
.param fc=3 qc=8 pin=-40

VSUP SUPPLY 0 {vdd}
XBOND SUPPLY VDD bond_wire
XPINS VDD F0 F1 F2 Q0 Q1 Q2 Q3 EN LG trim_pins fcode={fc} qcode={qc}

* The EMF gives the available power pin (dBm) into the 50-ohm source.
VSRC EMF 0 dc 0 sin(0 {sqrt(8*50*1e-3*pow(10, pin/10))} 2.44g)
RSRC EMF RFIN 50
RLOAD RFOUT 0 50
XDUT RFIN RFOUT VDD 0 F0 F1 F2 Q0 Q1 Q2 Q3 EN LG pienotch_lna

* Each step starts from the working point and runs 60 ns, so the coupling
* networks settle before the last 20 cycles are taken for the tone.
.control
set num_threads=1
set filetype=ascii
alterparam pin=-40
reset
tran 2p 60n 0 2p
write p1db_step00.raw v(rfout)
alterparam pin=-38
reset
tran 2p 60n 0 2p
write p1db_step01.raw v(rfout)
alterparam pin=-36
reset
tran 2p 60n 0 2p
write p1db_step02.raw v(rfout)
alterparam pin=-34
reset
tran 2p 60n 0 2p
write p1db_step03.raw v(rfout)
alterparam pin=-32
reset
tran 2p 60n 0 2p
write p1db_step04.raw v(rfout)
alterparam pin=-30
reset
tran 2p 60n 0 2p
write p1db_step05.raw v(rfout)
alterparam pin=-28
reset
tran 2p 60n 0 2p
write p1db_step06.raw v(rfout)
alterparam pin=-26
reset
tran 2p 60n 0 2p
write p1db_step07.raw v(rfout)
alterparam pin=-24
reset
tran 2p 60n 0 2p
write p1db_step08.raw v(rfout)
alterparam pin=-22
reset
tran 2p 60n 0 2p
write p1db_step09.raw v(rfout)
alterparam pin=-20
reset
tran 2p 60n 0 2p
write p1db_step10.raw v(rfout)
alterparam pin=-18
reset
tran 2p 60n 0 2p
write p1db_step11.raw v(rfout)
alterparam pin=-16
reset
tran 2p 60n 0 2p
write p1db_step12.raw v(rfout)
alterparam pin=-14
reset
tran 2p 60n 0 2p
write p1db_step13.raw v(rfout)
alterparam pin=-12
reset
tran 2p 60n 0 2p
write p1db_step14.raw v(rfout)
alterparam pin=-10
reset
tran 2p 60n 0 2p
write p1db_step15.raw v(rfout)
echo "p1db_steps = 16"
.endc
.end
