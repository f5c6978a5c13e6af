* match bench steps: switch points, rm of each path, and both ladders at every code
.control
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
  + v(xdut.xquad_i.anode_pp) v(xdut.xquad_i.anode_np) v(xdut.xquad_i.anode_pn) v(xdut.xquad_i.anode_nn)
  + v(xdut.xquad_q.anode_pp) v(xdut.xquad_q.anode_np) v(xdut.xquad_q.anode_pn) v(xdut.xquad_q.anode_nn)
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
  let anode_i_pp_re = real(v(xdut.xquad_i.anode_pp))
  let anode_i_pp_im = imag(v(xdut.xquad_i.anode_pp))
  let anode_i_np_re = real(v(xdut.xquad_i.anode_np))
  let anode_i_np_im = imag(v(xdut.xquad_i.anode_np))
  let anode_i_pn_re = real(v(xdut.xquad_i.anode_pn))
  let anode_i_pn_im = imag(v(xdut.xquad_i.anode_pn))
  let anode_i_nn_re = real(v(xdut.xquad_i.anode_nn))
  let anode_i_nn_im = imag(v(xdut.xquad_i.anode_nn))
  let anode_q_pp_re = real(v(xdut.xquad_q.anode_pp))
  let anode_q_pp_im = imag(v(xdut.xquad_q.anode_pp))
  let anode_q_np_re = real(v(xdut.xquad_q.anode_np))
  let anode_q_np_im = imag(v(xdut.xquad_q.anode_np))
  let anode_q_pn_re = real(v(xdut.xquad_q.anode_pn))
  let anode_q_pn_im = imag(v(xdut.xquad_q.anode_pn))
  let anode_q_nn_re = real(v(xdut.xquad_q.anode_nn))
  let anode_q_nn_im = imag(v(xdut.xquad_q.anode_nn))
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

* out minus mid of both ladders at every code, in one sweep that starts each code from the last
dc vcode 0 127 1
let code = v(code_level)
let diff_i = v(trim_out_i) - v(trim_mid_i)
let diff_q = v(trim_out_q) - v(trim_mid_q)
let mid_i = v(trim_mid_i)
let mid_q = v(trim_mid_q)
setscale code
set wr_vecnames
unset appendwrite
wrdata ladders.dat diff_i diff_q mid_i mid_q
.endc
