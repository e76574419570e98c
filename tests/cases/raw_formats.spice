* One deck through .op, .tran, .ac, .noise and .sp, written as ASCII raw
* files; the noise file holds two plots (appendwrite), the mixed file one
* plot of each of two analyses. An RC divider is driven by v1; a separate
* 100 ohm series resistor between two 50 ohm ports is there for .sp.
v1 in 0 dc 1 ac 1 sin(0 1 100meg)
r1 in out 50
c1 out 0 1p
r2 out 0 50
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
rp p1 p2 100
.control
set num_threads=1
set filetype=ascii
op
write op.raw all
tran 0.1n 20n
write tran.raw v(in) v(out)
ac lin 5 1e9 3e9
write ac.raw v(out) vdb(out)
meas ac gmax max vdb(out)
meas ac gat find vdb(out) at=2e9
noise v(out) v1 lin 3 1e9 3e9
setplot noise1
write noise.raw all
setplot noise2
set appendwrite
write noise.raw all
unset appendwrite
write mixed.raw ac1.v(out) tran1.v(out)
sp lin 3 1e9 3e9
write sp.raw all
let z = ac1.v(out)[1]
print z
echo "half = 0.5"
.endc
.end
