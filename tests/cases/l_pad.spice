* Unmatched resistive L-pad: series @R_SERIES@ from node a to node b, shunt
* @R_SHUNT@ from b to ground. Not symmetric, so S11 differs from S22.
* @P1@/@P2@ are the nodes of port 1 and port 2.
v1 @P1@ 0 dc 0 ac 1 portnum 1 z0 50
v2 @P2@ 0 dc 0 ac 0 portnum 2 z0 50
rs a b @R_SERIES@
rb b 0 @R_SHUNT@
.control
set num_threads=1
set filetype=ascii
sp lin 9 2.0e9 2.8e9
write sp.raw all
.endc
.end
