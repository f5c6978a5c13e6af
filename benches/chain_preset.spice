* slow nodes at their settled levels, read from a 2 us run of the matched chain at tt with code 64:
* the ladder outputs (0.955 of vg) and vcm on the mixer's
* nodes. Without them the 200 kohm ladder output, and the mixer common mode that the cm capacitors
* hold against the tia feedback resistors, take about 1 us to settle.
.param trim_level={0.955*bias_a}
.param gate_a_low={trim_level-gate_a_drop}
.param gate_b_low={bias_b-gate_b_drop}

.ic v(xdut.trim_out_i)={trim_level} v(xdut.trim_mid_i)={trim_level}
+ v(xdut.trim_out_q)={trim_level} v(xdut.trim_mid_q)={trim_level}
+ v(xdut.rfp)={common} v(xdut.rfn)={common}
.ic v(xdut.xquad_i.gate_a_pp)={gate_a_low} v(xdut.xquad_i.gate_a_np)={gate_a_low}
+ v(xdut.xquad_i.gate_a_pn)={gate_a_low} v(xdut.xquad_i.gate_a_nn)={gate_a_low}
+ v(xdut.xquad_i.gate_b_pp)={gate_b_low} v(xdut.xquad_i.gate_b_np)={gate_b_low}
+ v(xdut.xquad_i.gate_b_pn)={gate_b_low} v(xdut.xquad_i.gate_b_nn)={gate_b_low}
+ v(xdut.xquad_i.anode_pp)={common} v(xdut.xquad_i.anode_np)={common}
+ v(xdut.xquad_i.anode_pn)={common} v(xdut.xquad_i.anode_nn)={common}
+ v(xdut.xquad_i.cm_pp)={common} v(xdut.xquad_i.cm_np)={common}
+ v(xdut.xquad_i.cm_pn)={common} v(xdut.xquad_i.cm_nn)={common}
.ic v(xdut.xquad_q.gate_a_pp)={gate_a_low} v(xdut.xquad_q.gate_a_np)={gate_a_low}
+ v(xdut.xquad_q.gate_a_pn)={gate_a_low} v(xdut.xquad_q.gate_a_nn)={gate_a_low}
+ v(xdut.xquad_q.gate_b_pp)={gate_b_low} v(xdut.xquad_q.gate_b_np)={gate_b_low}
+ v(xdut.xquad_q.gate_b_pn)={gate_b_low} v(xdut.xquad_q.gate_b_nn)={gate_b_low}
+ v(xdut.xquad_q.anode_pp)={common} v(xdut.xquad_q.anode_np)={common}
+ v(xdut.xquad_q.anode_pn)={common} v(xdut.xquad_q.anode_nn)={common}
+ v(xdut.xquad_q.cm_pp)={common} v(xdut.xquad_q.cm_np)={common}
+ v(xdut.xquad_q.cm_pn)={common} v(xdut.xquad_q.cm_nn)={common}
