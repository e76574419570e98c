* pienotch-lna ringing after a supply ramp at the highest Q code
.include spice/coil.spice
.include spice/pienotch_lna.spice
.include benches/fixture.spice
.param fc=0 held=0

VSUP SUPPLY 0 PWL(0 {held*vdd} 100n {vdd})
XBOND SUPPLY VDD bond_wire
XPINS VDD F0 F1 F2 Q0 Q1 Q2 Q3 trim_pins fcode={fc} qcode=15
RSRC RFIN 0 50
RLOAD RFOUT 0 50
XDUT RFIN RFOUT VDD 0 F0 F1 F2 Q0 Q1 Q2 Q3 pienotch_lna
.nodeset v(xdut.xcore.xbias.vn)=0.8 v(xdut.xcore.xbias.vp)=0.5

* The ring is read across Lf, which carries no bias drift. Mf's current must
* also be within 2% of its working point by 1 us, or a late bias could hide
* a loop that only oscillates once Mf is fully on.
.control
set num_threads=1

* F = 0
alterparam fc=0
alterparam held=1
reset
op
let id_op = @m.xdut.xcore.xnc.xmf.msky130_fd_pr__nfet_01v8[id]
set id_op_a = $&id_op
alterparam held=0
reset
save v(xdut.x) v(xdut.xcore.g) @m.xdut.xcore.xnc.xmf.msky130_fd_pr__nfet_01v8[id]
tran 20p 1.5u 0 20p
let vlf = v(xdut.x) - v(xdut.xcore.g)
meas tran vlf_pp pp vlf from=1.4u to=1.5u
let ring_mv = vlf_pp*1e3
echo "ring_mv = $&ring_mv"
let idmf = @m.xdut.xcore.xnc.xmf.msky130_fd_pr__nfet_01v8[id]
meas tran id_1us find idmf at=1u
let mf_err_pct = 100*abs(id_1us - $id_op_a)/$id_op_a
echo "mf_bias_err_pct = $&mf_err_pct"
destroy all

* F = 1
alterparam fc=1
alterparam held=1
reset
op
let id_op = @m.xdut.xcore.xnc.xmf.msky130_fd_pr__nfet_01v8[id]
set id_op_a = $&id_op
alterparam held=0
reset
save v(xdut.x) v(xdut.xcore.g) @m.xdut.xcore.xnc.xmf.msky130_fd_pr__nfet_01v8[id]
tran 20p 1.5u 0 20p
let vlf = v(xdut.x) - v(xdut.xcore.g)
meas tran vlf_pp pp vlf from=1.4u to=1.5u
let ring_mv = vlf_pp*1e3
echo "ring_mv = $&ring_mv"
let idmf = @m.xdut.xcore.xnc.xmf.msky130_fd_pr__nfet_01v8[id]
meas tran id_1us find idmf at=1u
let mf_err_pct = 100*abs(id_1us - $id_op_a)/$id_op_a
echo "mf_bias_err_pct = $&mf_err_pct"
destroy all

* F = 2
alterparam fc=2
alterparam held=1
reset
op
let id_op = @m.xdut.xcore.xnc.xmf.msky130_fd_pr__nfet_01v8[id]
set id_op_a = $&id_op
alterparam held=0
reset
save v(xdut.x) v(xdut.xcore.g) @m.xdut.xcore.xnc.xmf.msky130_fd_pr__nfet_01v8[id]
tran 20p 1.5u 0 20p
let vlf = v(xdut.x) - v(xdut.xcore.g)
meas tran vlf_pp pp vlf from=1.4u to=1.5u
let ring_mv = vlf_pp*1e3
echo "ring_mv = $&ring_mv"
let idmf = @m.xdut.xcore.xnc.xmf.msky130_fd_pr__nfet_01v8[id]
meas tran id_1us find idmf at=1u
let mf_err_pct = 100*abs(id_1us - $id_op_a)/$id_op_a
echo "mf_bias_err_pct = $&mf_err_pct"
destroy all

* F = 3
alterparam fc=3
alterparam held=1
reset
op
let id_op = @m.xdut.xcore.xnc.xmf.msky130_fd_pr__nfet_01v8[id]
set id_op_a = $&id_op
alterparam held=0
reset
save v(xdut.x) v(xdut.xcore.g) @m.xdut.xcore.xnc.xmf.msky130_fd_pr__nfet_01v8[id]
tran 20p 1.5u 0 20p
let vlf = v(xdut.x) - v(xdut.xcore.g)
meas tran vlf_pp pp vlf from=1.4u to=1.5u
let ring_mv = vlf_pp*1e3
echo "ring_mv = $&ring_mv"
let idmf = @m.xdut.xcore.xnc.xmf.msky130_fd_pr__nfet_01v8[id]
meas tran id_1us find idmf at=1u
let mf_err_pct = 100*abs(id_1us - $id_op_a)/$id_op_a
echo "mf_bias_err_pct = $&mf_err_pct"
destroy all

* F = 4
alterparam fc=4
alterparam held=1
reset
op
let id_op = @m.xdut.xcore.xnc.xmf.msky130_fd_pr__nfet_01v8[id]
set id_op_a = $&id_op
alterparam held=0
reset
save v(xdut.x) v(xdut.xcore.g) @m.xdut.xcore.xnc.xmf.msky130_fd_pr__nfet_01v8[id]
tran 20p 1.5u 0 20p
let vlf = v(xdut.x) - v(xdut.xcore.g)
meas tran vlf_pp pp vlf from=1.4u to=1.5u
let ring_mv = vlf_pp*1e3
echo "ring_mv = $&ring_mv"
let idmf = @m.xdut.xcore.xnc.xmf.msky130_fd_pr__nfet_01v8[id]
meas tran id_1us find idmf at=1u
let mf_err_pct = 100*abs(id_1us - $id_op_a)/$id_op_a
echo "mf_bias_err_pct = $&mf_err_pct"
destroy all

* F = 5
alterparam fc=5
alterparam held=1
reset
op
let id_op = @m.xdut.xcore.xnc.xmf.msky130_fd_pr__nfet_01v8[id]
set id_op_a = $&id_op
alterparam held=0
reset
save v(xdut.x) v(xdut.xcore.g) @m.xdut.xcore.xnc.xmf.msky130_fd_pr__nfet_01v8[id]
tran 20p 1.5u 0 20p
let vlf = v(xdut.x) - v(xdut.xcore.g)
meas tran vlf_pp pp vlf from=1.4u to=1.5u
let ring_mv = vlf_pp*1e3
echo "ring_mv = $&ring_mv"
let idmf = @m.xdut.xcore.xnc.xmf.msky130_fd_pr__nfet_01v8[id]
meas tran id_1us find idmf at=1u
let mf_err_pct = 100*abs(id_1us - $id_op_a)/$id_op_a
echo "mf_bias_err_pct = $&mf_err_pct"
destroy all

* F = 6
alterparam fc=6
alterparam held=1
reset
op
let id_op = @m.xdut.xcore.xnc.xmf.msky130_fd_pr__nfet_01v8[id]
set id_op_a = $&id_op
alterparam held=0
reset
save v(xdut.x) v(xdut.xcore.g) @m.xdut.xcore.xnc.xmf.msky130_fd_pr__nfet_01v8[id]
tran 20p 1.5u 0 20p
let vlf = v(xdut.x) - v(xdut.xcore.g)
meas tran vlf_pp pp vlf from=1.4u to=1.5u
let ring_mv = vlf_pp*1e3
echo "ring_mv = $&ring_mv"
let idmf = @m.xdut.xcore.xnc.xmf.msky130_fd_pr__nfet_01v8[id]
meas tran id_1us find idmf at=1u
let mf_err_pct = 100*abs(id_1us - $id_op_a)/$id_op_a
echo "mf_bias_err_pct = $&mf_err_pct"
destroy all

* F = 7
alterparam fc=7
alterparam held=1
reset
op
let id_op = @m.xdut.xcore.xnc.xmf.msky130_fd_pr__nfet_01v8[id]
set id_op_a = $&id_op
alterparam held=0
reset
save v(xdut.x) v(xdut.xcore.g) @m.xdut.xcore.xnc.xmf.msky130_fd_pr__nfet_01v8[id]
tran 20p 1.5u 0 20p
let vlf = v(xdut.x) - v(xdut.xcore.g)
meas tran vlf_pp pp vlf from=1.4u to=1.5u
let ring_mv = vlf_pp*1e3
echo "ring_mv = $&ring_mv"
let idmf = @m.xdut.xcore.xnc.xmf.msky130_fd_pr__nfet_01v8[id]
meas tran id_1us find idmf at=1u
let mf_err_pct = 100*abs(id_1us - $id_op_a)/$id_op_a
echo "mf_bias_err_pct = $&mf_err_pct"
destroy all
.endc
.end
