* Matched resistive pi attenuator between two 50 ohm ports (S-parameters).
* The test fills @R_SHUNT@ and @R_SERIES@ from the design formula and
* @P1@/@P2@ with the nodes of port 1 and port 2 (a b, or b a for the swap).
v1 @P1@ 0 dc 0 ac 1 portnum 1 z0 50
v2 @P2@ 0 dc 0 ac 0 portnum 2 z0 50
ra a 0 @R_SHUNT@
rs a b @R_SERIES@
rb b 0 @R_SHUNT@
.control
set num_threads=1
set filetype=ascii
sp lin 9 2.0e9 2.8e9
write sp.raw all
.endc
.end
