devrix lo phases at the switch gates, four lo buffers driving both quads at 958 MHz

.include spice/coils.spice
.include spice/devrix.spice
.include benches/levels.spice

.param f_lo={lo_frequency}
.param t_lo={1/f_lo}
.param edge=40p
.param settle=30n
.param periods=20
.csparam start={settle}
.csparam stop={settle+periods*t_lo}
.csparam supply={vdd}

* supplies and bias returns
vdd vdd 0 {vdd}
vcm vcm_src 0 {common}
rcm vcm_src vcm 10
vg vg_src 0 {bias_a}
rg vg_src vg 10
vgb vgb_src 0 {bias_b}
rgb vgb_src vgb 10
vflo flo 0 {f_lo/1e9}

.include benches/lo_drive.spice

* buffers
xbuf0 lo0 lo0_gate vdd 0 lo_buffer
xbuf90 lo90 lo90_gate vdd 0 lo_buffer
xbuf180 lo180 lo180_gate vdd 0 lo_buffer
xbuf270 lo270 lo270_gate vdd 0 lo_buffer

* quads as in the top level, set a returned to vg and set b to vgb
xquad_i rfp rfn lo0_gate lo180_gate vg vg vg vg vgb vgb bb_ip bb_in 0 efp_quad
xquad_q rfp rfn lo270_gate lo90_gate vg vg vg vg vgb vgb bb_qp bb_qn 0 efp_quad

* rf nodes see the lna tank through its coupling caps, with the lna drains left open
xload dp dn rfp rfn vdd lna_load
cw_rfp rfp 0 60f
cw_rfn rfn 0 60f

* tia virtual grounds, held at vcm
rbb_ip bb_ip vcm 10
rbb_in bb_in vcm 10
rbb_qp bb_qp vcm 10
rbb_qn bb_qn vcm 10

* every gate starts near its settled low level, because the coupling caps and bias resistors
* settle with a 40 ns time constant
.ic v(xquad_i.gate_a_pp)={gate_start} v(xquad_i.gate_a_np)={gate_start} v(xquad_i.gate_a_pn)={gate_start} v(xquad_i.gate_a_nn)={gate_start}
+ v(xquad_i.gate_b_pp)={gate_start} v(xquad_i.gate_b_np)={gate_start} v(xquad_i.gate_b_pn)={gate_start} v(xquad_i.gate_b_nn)={gate_start}
+ v(xquad_q.gate_a_pp)={gate_start} v(xquad_q.gate_a_np)={gate_start} v(xquad_q.gate_a_pn)={gate_start} v(xquad_q.gate_a_nn)={gate_start}
+ v(xquad_q.gate_b_pp)={gate_start} v(xquad_q.gate_b_np)={gate_start} v(xquad_q.gate_b_pn)={gate_start} v(xquad_q.gate_b_nn)={gate_start}

.save v(flo) v(xquad_i.gate_a_pp) v(xquad_q.gate_a_np) v(xquad_i.gate_a_np) v(xquad_q.gate_a_pp) i(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 2p $&stop $&start 10p
wrdata lo_phase.dat v(flo) v(xquad_i.gate_a_pp) v(xquad_q.gate_a_np) v(xquad_i.gate_a_np) v(xquad_q.gate_a_pp)

* four buffers, whole periods only
meas tran vdd_current avg i(vdd) from=$&start to=$&stop
let buffer_mw = -1000 * vdd_current * supply
echo "buffer_mw = $&buffer_mw"
.endc
.end
