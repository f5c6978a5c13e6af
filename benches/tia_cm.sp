devrix tia output common modes in the chain slice, both quads and both tias on the shared rf nodes, lo running

.include spice/coils.spice
.include spice/tia.spice
.include spice/devrix.spice
.include benches/levels.spice

* solver
.option klu

.param f_lo={lo_frequency}
.param t_lo={1/f_lo}
.param edge=40p

* supplies and bias from the start
vsupply supply 0 {vdd}
vcm vcm_src 0 {common}
rcm vcm_src vcm 10
vg vg_src 0 {bias_a}
rg vg_src vg 10
ib supply ib 40u
vflo flo 0 {f_lo/1e9}

.include benches/lo_drive.spice
.include benches/chain_slice.spice

* slow nodes at their settled levels, as in the whole chain
.param gate_low={bias_a-gate_a_drop}
.ic v(xquad_i.gate_a_pp)={gate_low} v(xquad_i.gate_a_np)={gate_low} v(xquad_i.gate_a_pn)={gate_low} v(xquad_i.gate_a_nn)={gate_low}
+ v(xquad_i.gate_b_pp)={bias_a-gate_b_drop} v(xquad_i.gate_b_np)={bias_a-gate_b_drop} v(xquad_i.gate_b_pn)={bias_a-gate_b_drop} v(xquad_i.gate_b_nn)={bias_a-gate_b_drop}
+ v(xquad_i.anode_pp)={common} v(xquad_i.anode_np)={common} v(xquad_i.anode_pn)={common} v(xquad_i.anode_nn)={common}
+ v(xquad_i.cm_pp)={common} v(xquad_i.cm_np)={common} v(xquad_i.cm_pn)={common} v(xquad_i.cm_nn)={common}
.ic v(xquad_q.gate_a_pp)={gate_low} v(xquad_q.gate_a_np)={gate_low} v(xquad_q.gate_a_pn)={gate_low} v(xquad_q.gate_a_nn)={gate_low}
+ v(xquad_q.gate_b_pp)={bias_a-gate_b_drop} v(xquad_q.gate_b_np)={bias_a-gate_b_drop} v(xquad_q.gate_b_pn)={bias_a-gate_b_drop} v(xquad_q.gate_b_nn)={bias_a-gate_b_drop}
+ v(xquad_q.anode_pp)={common} v(xquad_q.anode_np)={common} v(xquad_q.anode_pn)={common} v(xquad_q.anode_nn)={common}
+ v(xquad_q.cm_pp)={common} v(xquad_q.cm_np)={common} v(xquad_q.cm_pn)={common} v(xquad_q.cm_nn)={common}
.ic v(rfp)={common} v(rfn)={common}

.save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(flo)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1n 0.4u 0
wrdata cm.dat v(flo) v(out_ip) v(out_in) v(out_qp) v(out_qn)
.endc
.end
