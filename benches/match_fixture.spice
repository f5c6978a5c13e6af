* devrix match bench: the whole chain with its blocks apart, and their sources

* about 50 uA a path through the 2 kohm feeds
.param inject=0.1

* set-a gate levels around the on level that the lo gives a gate, for the conductance line
.param gate_low=1.4
.param gate_high=1.7

* with set b off, cm only adds reactance, so the real part of the a-node impedance is rm
.param f_rm=100meg

* lna load of the match runs, the lower of the model's two
.param rf_load=50
.csparam common={common}
.csparam inject={inject}
.csparam gate_low={gate_low}
.csparam gate_high={gate_high}
.csparam gate_b={gate_b}
.csparam f_rm={f_rm}

* supplies and references
vdd vdd 0 {vdd}
vcm vcm_src 0 {common}
rcm vcm_src vcm 10
vg vg_src 0 {bias_a}
rg vg_src vg 10
ib vdd ib 40u
ilna vdd ib_lna 100u

* lo phases through 50 ohm and the lo buffers; every analysis here is at dc, where
* the buffers sit still and each gate rests at its own bias return
.param lo_period={1/lo_frequency}
.param edge=40p
vlo0 lo0_src 0 pulse(0 {vdd} {0.00*lo_period} {edge} {edge} {lo_period/4-edge} {lo_period})
vlo90 lo90_src 0 pulse(0 {vdd} {0.25*lo_period} {edge} {edge} {lo_period/4-edge} {lo_period})
vlo180 lo180_src 0 pulse(0 {vdd} {0.50*lo_period} {edge} {edge} {lo_period/4-edge} {lo_period})
vlo270 lo270_src 0 pulse(0 {vdd} {0.75*lo_period} {edge} {edge} {lo_period/4-edge} {lo_period})
rlo0 lo0_src lo0 50
rlo90 lo90_src lo90 50
rlo180 lo180_src lo180 50
rlo270 lo270_src lo270 50

* antenna port and the lna's own load at its rf nodes; the lna shares no node with the quads
vsrc_p src_p 0 dc 0 ac 0.5
vsrc_n src_n 0 dc 0 ac -0.5
rsrc_p src_p rf_p {source_resistance}
rsrc_n src_n rf_n {source_resistance}
vlna_cm lna_cm 0 {common}
rload_p rfp lna_cm {rf_load}
rload_n rfn lna_cm {rf_load}

* gate bias returns, set a per switch and phase, set b per phase
va_p_lop a_p_lop_src 0 0
va_p_lon a_p_lon_src 0 0
va_n_lop a_n_lop_src 0 0
va_n_lon a_n_lon_src 0 0
vb_lop b_lop_src 0 0
vb_lon b_lon_src 0 0
ra_p_lop a_p_lop_src a_p_lop 1k
ra_p_lon a_p_lon_src a_p_lon 1k
ra_n_lop a_n_lop_src a_n_lop 1k
ra_n_lon a_n_lon_src a_n_lon 1k
rb_lop b_lop_src b_lop 1k
rb_lon b_lon_src b_lon 1k

* each rf node fed on its own, so that each source's current is one switch's
vf_ip src_ip 0 dc {common} ac 1
vf_in src_in 0 dc {common} ac -1
vf_qp src_qp 0 dc {common} ac 1
vf_qn src_qn 0 dc {common} ac -1
rf_ip src_ip rf_ip 2k
rf_in src_in rf_in 2k
rf_qp src_qp rf_qp 2k
rf_qn src_qn rf_qn 2k

* trim codes through 1 kohm, the same code on both ladders, each bit from one swept code level
vcode code_level 0 0
bbit0 bit0 0 v={vdd}*(floor(v(code_level)+0.5)-2*floor((v(code_level)+0.5)/2))
bbit1 bit1 0 v={vdd}*(floor((v(code_level)+0.5)/2)-2*floor((v(code_level)+0.5)/4))
bbit2 bit2 0 v={vdd}*(floor((v(code_level)+0.5)/4)-2*floor((v(code_level)+0.5)/8))
bbit3 bit3 0 v={vdd}*(floor((v(code_level)+0.5)/8)-2*floor((v(code_level)+0.5)/16))
bbit4 bit4 0 v={vdd}*(floor((v(code_level)+0.5)/16)-2*floor((v(code_level)+0.5)/32))
bbit5 bit5 0 v={vdd}*(floor((v(code_level)+0.5)/32)-2*floor((v(code_level)+0.5)/64))
bbit6 bit6 0 v={vdd}*(floor((v(code_level)+0.5)/64)-2*floor((v(code_level)+0.5)/128))
rbi0 bit0 ti0 1k
rbi1 bit1 ti1 1k
rbi2 bit2 ti2 1k
rbi3 bit3 ti3 1k
rbi4 bit4 ti4 1k
rbi5 bit5 ti5 1k
rbi6 bit6 ti6 1k
rbq0 bit0 tq0 1k
rbq1 bit1 tq1 1k
rbq2 bit2 tq2 1k
rbq3 bit3 tq3 1k
rbq4 bit4 tq4 1k
rbq5 bit5 tq5 1k
rbq6 bit6 tq6 1k

* the chain's top level with its blocks apart, so that a seed draws the chain's mismatch; the
* ladder outputs see only gate bias resistors in the chain, which draw no dc current
xdut rf_p rf_n lo0 lo90 lo180 lo270
+ ti6 ti5 ti4 ti3 ti2 ti1 ti0 tq6 tq5 tq4 tq3 tq2 tq1 tq0
+ out_ip out_in out_qp out_qn ib_lna ib vcm vg 0 vdd 0
+ rfp rfn rf_ip rf_in rf_qp rf_qn a_p_lop a_p_lon a_n_lop a_n_lon b_lop b_lon
+ bb_ip bb_in bb_qp bb_qn trim_out_i trim_mid_i trim_out_q trim_mid_q devrix_blocks

* next stage
cl_ip out_ip 0 2p
cl_in out_in 0 2p
cl_qp out_qp 0 2p
cl_qn out_qn 0 2p
rl_i out_ip out_in 20k
rl_q out_qp out_qn 20k

* tia and lna nodes start near their levels: without these, every operating point of a mismatch
* draw falls back on gmin stepping, which makes the run ten times longer
.nodeset v(ib_lna)=0.83 v(xdut.xfront.gp)=0.83 v(xdut.xfront.gn)=0.83 v(xdut.dp)=1.7 v(xdut.dn)=1.7
+ v(xdut.xfront.xlna.cp)=0.37 v(xdut.xfront.xlna.cn)=0.37 v(xdut.xfront.xlna.vcas)=1.2 v(xdut.xfront.xlna.mirror)=0.33
.nodeset v(bb_ip)=0.5 v(bb_in)=0.5 v(bb_qp)=0.5 v(bb_qn)=0.5 v(out_ip)=0.5 v(out_in)=0.5 v(out_qp)=0.5 v(out_qn)=0.5
.nodeset v(xdut.xtia_i.xamp.first_p)=0.72 v(xdut.xtia_i.xamp.first_n)=0.72 v(xdut.xtia_i.xamp.cmfb)=0.79 v(xdut.xtia_i.xamp.cmref)=0.79
+ v(xdut.xtia_i.xamp.cs)=1.2 v(xdut.xtia_i.xamp.cs_cm)=1.49 v(xdut.xtia_i.xamp.pbias)=0.59
.nodeset v(xdut.xtia_q.xamp.first_p)=0.72 v(xdut.xtia_q.xamp.first_n)=0.72 v(xdut.xtia_q.xamp.cmfb)=0.79 v(xdut.xtia_q.xamp.cmref)=0.79
+ v(xdut.xtia_q.xamp.cs)=1.2 v(xdut.xtia_q.xamp.cs_cm)=1.49 v(xdut.xtia_q.xamp.pbias)=0.59

.save v(src_ip) v(src_in) v(src_qp) v(src_qn) v(rf_ip) v(rf_in) v(rf_qp) v(rf_qn)
+ i(vf_ip) i(vf_in) i(vf_qp) i(vf_qn) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
+ v(a_p_lop) v(a_p_lon) v(a_n_lop) v(a_n_lon) v(b_lop) v(b_lon)
+ v(xdut.xquad_i.anode_pp) v(xdut.xquad_i.anode_np) v(xdut.xquad_i.anode_pn) v(xdut.xquad_i.anode_nn)
+ v(xdut.xquad_q.anode_pp) v(xdut.xquad_q.anode_np) v(xdut.xquad_q.anode_pn) v(xdut.xquad_q.anode_nn)
+ v(out_ip) v(out_in) v(out_qp) v(out_qn) v(trim_out_i) v(trim_mid_i) v(trim_out_q) v(trim_mid_q) v(code_level)
