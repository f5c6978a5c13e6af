devrix mismatch of both quads, both trim ladders and both tias, one draw a run

.include spice/tia.spice

.param reference=0.7
.param common=0.5

* about 50 uA a path through the 2 kohm feeds
.param inject=0.1

* set-a gate levels around the on level that the lo gives a gate, for the conductance line
.param gate_low=1.4
.param gate_high=1.7
.param gate_b=1.5

* with set b off, cm only adds reactance, so the real part of the a-node impedance is rm
.param f_rm=100meg
.csparam supply={vdd}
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
vg vg_src 0 {reference}
rg vg_src vg 10
ib vdd ib 40u

* lo phases at 958 mhz through 50 ohm and the lo buffers; every analysis here is at dc, where
* the buffers sit still and each gate rests at its own bias return
.param lo_period={1/958e6}
.param edge=40p
vlo0 lo0_src 0 pulse(0 {vdd} {0.00*lo_period} {edge} {edge} {lo_period/4-edge} {lo_period})
vlo90 lo90_src 0 pulse(0 {vdd} {0.25*lo_period} {edge} {edge} {lo_period/4-edge} {lo_period})
vlo180 lo180_src 0 pulse(0 {vdd} {0.50*lo_period} {edge} {edge} {lo_period/4-edge} {lo_period})
vlo270 lo270_src 0 pulse(0 {vdd} {0.75*lo_period} {edge} {edge} {lo_period/4-edge} {lo_period})
rlo0 lo0_src lo0 50
rlo90 lo90_src lo90 50
rlo180 lo180_src lo180 50
rlo270 lo270_src lo270 50
xbuf0 lo0 lop_i vdd 0 lo_buffer
xbuf180 lo180 lon_i vdd 0 lo_buffer
xbuf270 lo270 lop_q vdd 0 lo_buffer
xbuf90 lo90 lon_q vdd 0 lo_buffer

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

* trim codes through 1 kohm, the same code on both ladders
vb0 bit0 0 0
vb1 bit1 0 0
vb2 bit2 0 0
vb3 bit3 0 0
vb4 bit4 0 0
vb5 bit5 0 0
vb6 bit6 0 0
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

* trim dacs; out and mid see only gate bias resistors in the chain, which draw no dc current
xdac_i ti0 ti1 ti2 ti3 ti4 ti5 ti6 vg trim_out_i trim_mid_i vdd 0 trim_dac
xdac_q tq0 tq1 tq2 tq3 tq4 tq5 tq6 vg trim_out_q trim_mid_q vdd 0 trim_dac

* quads and tias as in the chain
xquad_i rf_ip rf_in lop_i lon_i a_p_lop a_p_lon a_n_lop a_n_lon b_lop b_lon bb_ip bb_in 0 efp_quad
xquad_q rf_qp rf_qn lop_q lon_q a_p_lop a_p_lon a_n_lop a_n_lon b_lop b_lon bb_qp bb_qn 0 efp_quad
xtia_i bb_ip bb_in out_ip out_in vcm ib vdd 0 tia
xtia_q bb_qp bb_qn out_qp out_qn vcm ib vdd 0 tia

* next stage
cl_ip out_ip 0 2p
cl_in out_in 0 2p
cl_qp out_qp 0 2p
cl_qn out_qn 0 2p
rl_i out_ip out_in 20k
rl_q out_qp out_qn 20k

* tia nodes start near their levels: without these, every operating point of a mismatch draw
* falls back on gmin stepping, which makes the run ten times longer
.nodeset v(bb_ip)=0.5 v(bb_in)=0.5 v(bb_qp)=0.5 v(bb_qn)=0.5 v(out_ip)=0.5 v(out_in)=0.5 v(out_qp)=0.5 v(out_qn)=0.5
.nodeset v(xtia_i.xamp.first_p)=0.72 v(xtia_i.xamp.first_n)=0.72 v(xtia_i.xamp.cmfb)=0.79 v(xtia_i.xamp.cmref)=0.79
+ v(xtia_i.xamp.cs)=1.2 v(xtia_i.xamp.cs_cm)=1.49 v(xtia_i.xamp.pbias)=0.59
.nodeset v(xtia_q.xamp.first_p)=0.72 v(xtia_q.xamp.first_n)=0.72 v(xtia_q.xamp.cmfb)=0.79 v(xtia_q.xamp.cmref)=0.79
+ v(xtia_q.xamp.cs)=1.2 v(xtia_q.xamp.cs_cm)=1.49 v(xtia_q.xamp.pbias)=0.59

.save v(src_ip) v(src_in) v(src_qp) v(src_qn) v(rf_ip) v(rf_in) v(rf_qp) v(rf_qn)
+ i(vf_ip) i(vf_in) i(vf_qp) i(vf_qn) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
+ v(a_p_lop) v(a_p_lon) v(a_n_lop) v(a_n_lon) v(b_lop) v(b_lon)
+ v(xquad_i.anode_pp) v(xquad_i.anode_np) v(xquad_i.anode_pn) v(xquad_i.anode_nn)
+ v(xquad_q.anode_pp) v(xquad_q.anode_np) v(xquad_q.anode_pn) v(xquad_q.anode_nn)
+ v(out_ip) v(out_in) v(out_qp) v(out_qn) v(trim_out_i) v(trim_mid_i) v(trim_out_q) v(trim_mid_q)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* switch points: phase 0 holds pp and nn on, phase 1 np and pn, phase 2 every switch off
let index = 0
while index < 9
  let now_phase = floor(index / 4)
  let now_sign = 1 - 2 * (index - 2 * floor(index / 2))
  let now_gate = gate_low + (gate_high - gate_low) * (floor(index / 2) - 2 * floor(index / 4))
  if index = 8
    let now_gate = 0
    let now_sign = 0
  end
  let level = now_gate * (now_phase = 0)
  alter va_p_lop dc = $&level
  alter va_n_lop dc = $&level
  let level = now_gate * (now_phase = 1)
  alter va_p_lon dc = $&level
  alter va_n_lon dc = $&level
  let level = gate_b * (now_phase = 0)
  alter vb_lon dc = $&level
  let level = gate_b * (now_phase = 1)
  alter vb_lop dc = $&level
  let level = common + now_sign * inject
  alter vf_ip dc = $&level
  alter vf_qp dc = $&level
  let level = common - now_sign * inject
  alter vf_in dc = $&level
  alter vf_qn dc = $&level
  op
  let point = index
  setscale point
  let phase = now_phase
  let sign = now_sign
  let gate = now_gate
  wrdata switches.dat phase gate sign v(src_ip) v(src_in) v(src_qp) v(src_qn) i(vf_ip) i(vf_in) i(vf_qp) i(vf_qn)
  + v(rf_ip) v(rf_in) v(rf_qp) v(rf_qn) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
  + v(a_p_lop) v(a_p_lon) v(a_n_lop) v(a_n_lon) v(b_lop) v(b_lon)
  + v(xquad_i.anode_pp) v(xquad_i.anode_np) v(xquad_i.anode_pn) v(xquad_i.anode_nn)
  + v(xquad_q.anode_pp) v(xquad_q.anode_np) v(xquad_q.anode_pn) v(xquad_q.anode_nn)
  + v(out_ip) v(out_in) v(out_qp) v(out_qn)
  set appendwrite
  unset wr_vecnames
  destroy all
  let index = index + 1
end

* rm of each path from the a-node impedance, set a held on and set b off
set wr_vecnames
unset appendwrite
let index = 0
while index < 2
  let now_phase = index
  let level = gate_high * (now_phase = 0)
  alter va_p_lop dc = $&level
  alter va_n_lop dc = $&level
  let level = gate_high * (now_phase = 1)
  alter va_p_lon dc = $&level
  alter va_n_lon dc = $&level
  alter vb_lon dc = 0
  alter vb_lop dc = 0
  alter vf_ip dc = $&common
  alter vf_in dc = $&common
  alter vf_qp dc = $&common
  alter vf_qn dc = $&common
  ac lin 1 $&f_rm $&f_rm
  let phase = now_phase
  let anode_i_pp_re = real(v(xquad_i.anode_pp))
  let anode_i_pp_im = imag(v(xquad_i.anode_pp))
  let anode_i_np_re = real(v(xquad_i.anode_np))
  let anode_i_np_im = imag(v(xquad_i.anode_np))
  let anode_i_pn_re = real(v(xquad_i.anode_pn))
  let anode_i_pn_im = imag(v(xquad_i.anode_pn))
  let anode_i_nn_re = real(v(xquad_i.anode_nn))
  let anode_i_nn_im = imag(v(xquad_i.anode_nn))
  let anode_q_pp_re = real(v(xquad_q.anode_pp))
  let anode_q_pp_im = imag(v(xquad_q.anode_pp))
  let anode_q_np_re = real(v(xquad_q.anode_np))
  let anode_q_np_im = imag(v(xquad_q.anode_np))
  let anode_q_pn_re = real(v(xquad_q.anode_pn))
  let anode_q_pn_im = imag(v(xquad_q.anode_pn))
  let anode_q_nn_re = real(v(xquad_q.anode_nn))
  let anode_q_nn_im = imag(v(xquad_q.anode_nn))
  let feed_ip_re = real(i(vf_ip))
  let feed_ip_im = imag(i(vf_ip))
  let feed_in_re = real(i(vf_in))
  let feed_in_im = imag(i(vf_in))
  let feed_qp_re = real(i(vf_qp))
  let feed_qp_im = imag(i(vf_qp))
  let feed_qn_re = real(i(vf_qn))
  let feed_qn_im = imag(i(vf_qn))
  wrdata rm.dat phase anode_i_pp_re anode_i_pp_im anode_i_np_re anode_i_np_im anode_i_pn_re anode_i_pn_im
  + anode_i_nn_re anode_i_nn_im anode_q_pp_re anode_q_pp_im anode_q_np_re anode_q_np_im anode_q_pn_re
  + anode_q_pn_im anode_q_nn_re anode_q_nn_im feed_ip_re feed_ip_im feed_in_re feed_in_im feed_qp_re
  + feed_qp_im feed_qn_re feed_qn_im
  set appendwrite
  unset wr_vecnames
  destroy all
  let index = index + 1
end
alter va_p_lop dc = 0
alter va_n_lop dc = 0
alter va_p_lon dc = 0
alter va_n_lon dc = 0

* out minus mid of both ladders at every code
let code = vector(128)
let diff_i = vector(128)
let diff_q = vector(128)
let mid_i = vector(128)
let mid_q = vector(128)
let index = 0
while index < 128
  let level = supply * (index - 2 * floor(index / 2))
  alter vb0 dc = $&level
  let level = supply * (floor(index / 2) - 2 * floor(index / 4))
  alter vb1 dc = $&level
  let level = supply * (floor(index / 4) - 2 * floor(index / 8))
  alter vb2 dc = $&level
  let level = supply * (floor(index / 8) - 2 * floor(index / 16))
  alter vb3 dc = $&level
  let level = supply * (floor(index / 16) - 2 * floor(index / 32))
  alter vb4 dc = $&level
  let level = supply * (floor(index / 32) - 2 * floor(index / 64))
  alter vb5 dc = $&level
  let level = supply * floor(index / 64)
  alter vb6 dc = $&level
  op
  let diff_i[index] = v(trim_out_i) - v(trim_mid_i)
  let diff_q[index] = v(trim_out_q) - v(trim_mid_q)
  let mid_i[index] = v(trim_mid_i)
  let mid_q[index] = v(trim_mid_q)
  destroy all
  let index = index + 1
end

setplot const
setscale code
set wr_vecnames
unset appendwrite
wrdata ladders.dat diff_i diff_q mid_i mid_q
.endc
.end
