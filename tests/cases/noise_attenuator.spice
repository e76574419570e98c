* Matched resistive pi attenuator driven from a 50 ohm source resistor into
* a noiseless 50 ohm load, for the noise figure. The test fills the resistor
* values and @RTEMP@, the instance temperature parameter written on every
* resistor (empty, temp=..., or dtemp=...), and @TEMP@, the circuit
* temperature in degrees Celsius.
vs src 0 dc 0 ac 1
rsrc src a 50 @RTEMP@
ra a 0 @R_SHUNT@ @RTEMP@
rs a b @R_SERIES@ @RTEMP@
rb b 0 @R_SHUNT@ @RTEMP@
rl b 0 50 noisy=0 @RTEMP@
.temp @TEMP@
.control
set num_threads=1
set filetype=ascii
noise v(b) vs lin 3 2.40e9 2.48e9
setplot noise1
write noise.raw all
.endc
.end
