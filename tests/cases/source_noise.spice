* A 50 ohm source resistor into a noiseless 50 ohm load at 16.85 C (290 K):
* the input-referred noise density is that of the source resistor alone,
* sqrt(4 k T Rs) in V/sqrt(Hz), and the output density half of it.
vs src 0 dc 0 ac 1
rsrc src b 50
rl b 0 50 noisy=0
.temp 16.85
.control
set num_threads=1
set filetype=ascii
noise v(b) vs lin 2 1e9 3e9
setplot noise1
write noise.raw all
.endc
.end
