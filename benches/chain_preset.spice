* slow nodes at their settled levels: the ladder outputs, the switch gates and the mixer's common
* mode. Without them the bypassed ladder outputs settle with about 18 us, and the mixer common mode,
* which the cm capacitors hold against the tia feedback resistors, with about 1 us.

* ladder outputs at the deck's codes: mid at 0.9549 of vg (both ladders draw 94 uA through the
* fixture's 10 ohm) and out 0.1107 mV a code from it. The two-tone bench sets them exactly from an
* operating point.
.param trim_level={0.9549*bias_a}
.param trim_step={1.581e-4*bias_a}
.param preset_out_i={trim_level+(code_i-reset_code)*trim_step}
.param preset_mid_i={trim_level}
.param preset_out_q={trim_level+(code_q-reset_code)*trim_step}
.param preset_mid_q={trim_level}
.param gate_b_low={bias_b-gate_b_drop}

* mixer and rf common mode under small tones, which large blockers lift
.param mixer_level={common}
.param rf_level={common}

.ic v(xdut.trim_out_i)={preset_out_i} v(xdut.trim_mid_i)={preset_mid_i}
+ v(xdut.trim_out_q)={preset_out_q} v(xdut.trim_mid_q)={preset_mid_q}
+ v(xdut.rfp)={rf_level} v(xdut.rfn)={rf_level}
.ic v(xdut.xquad_i.gate_a_pp)={preset_out_i-gate_a_drop} v(xdut.xquad_i.gate_a_np)={preset_out_i-gate_a_drop}
+ v(xdut.xquad_i.gate_a_pn)={preset_mid_i-gate_a_drop} v(xdut.xquad_i.gate_a_nn)={preset_mid_i-gate_a_drop}
+ v(xdut.xquad_i.gate_b_pp)={gate_b_low} v(xdut.xquad_i.gate_b_np)={gate_b_low}
+ v(xdut.xquad_i.gate_b_pn)={gate_b_low} v(xdut.xquad_i.gate_b_nn)={gate_b_low}
+ v(xdut.xquad_i.anode_pp)={mixer_level} v(xdut.xquad_i.anode_np)={mixer_level}
+ v(xdut.xquad_i.anode_pn)={mixer_level} v(xdut.xquad_i.anode_nn)={mixer_level}
+ v(xdut.xquad_i.cm_pp)={mixer_level} v(xdut.xquad_i.cm_np)={mixer_level}
+ v(xdut.xquad_i.cm_pn)={mixer_level} v(xdut.xquad_i.cm_nn)={mixer_level}
.ic v(xdut.xquad_q.gate_a_pp)={preset_out_q-gate_a_drop} v(xdut.xquad_q.gate_a_np)={preset_out_q-gate_a_drop}
+ v(xdut.xquad_q.gate_a_pn)={preset_mid_q-gate_a_drop} v(xdut.xquad_q.gate_a_nn)={preset_mid_q-gate_a_drop}
+ v(xdut.xquad_q.gate_b_pp)={gate_b_low} v(xdut.xquad_q.gate_b_np)={gate_b_low}
+ v(xdut.xquad_q.gate_b_pn)={gate_b_low} v(xdut.xquad_q.gate_b_nn)={gate_b_low}
+ v(xdut.xquad_q.anode_pp)={mixer_level} v(xdut.xquad_q.anode_np)={mixer_level}
+ v(xdut.xquad_q.anode_pn)={mixer_level} v(xdut.xquad_q.anode_nn)={mixer_level}
+ v(xdut.xquad_q.cm_pp)={mixer_level} v(xdut.xquad_q.cm_np)={mixer_level}
+ v(xdut.xquad_q.cm_pn)={mixer_level} v(xdut.xquad_q.cm_nn)={mixer_level}
