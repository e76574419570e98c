* Non-reciprocal two-port: 50 ohm shunt resistors at both ports and two
* transconductances, @GM_FWD@ S from a to b and @GM_REV@ S from b to a, so
* S21 and S12 differ. @P1@/@P2@ are the nodes of port 1 and port 2.
v1 @P1@ 0 dc 0 ac 1 portnum 1 z0 50
v2 @P2@ 0 dc 0 ac 0 portnum 2 z0 50
ra a 0 50
rb b 0 50
gf b 0 a 0 @GM_FWD@
gr a 0 b 0 @GM_REV@
.control
set num_threads=1
set filetype=ascii
sp lin 9 2.0e9 2.8e9
write sp.raw all
.endc
.end
