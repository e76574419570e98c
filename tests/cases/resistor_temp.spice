* Does a resistor's instance temperature set its resistance? Two 100 ohm
* resistors with tc1 = 0.01/K in parallel across 1 V at a circuit
* temperature of 85 C: rt at its instance temperature 16.85 C, rc at 85 C.
vs top 0 dc 1
rt top 0 100 tc1=0.01 temp=16.85
rc top 0 100 tc1=0.01
.temp 85
.control
set num_threads=1
op
print i(vs)
.endc
.end
