devrix match bench with the model's probes: tia impedances, one rf node, the lna and the gate waveforms

.include spice/coils.spice
.include spice/tia.spice
.include spice/devrix.spice
.include benches/levels.spice
.include benches/match_fixture.spice

* condition of the run, which the trim bench sets apart from the header's corner
.param run_temp=27
.param run_supply=1.8
.csparam run_temp={run_temp}
.csparam run_supply={run_supply}
.csparam lo_frequency={lo_frequency}
.csparam bias_a={bias_a}
.csparam bias_b={bias_b}

* lna loads for its norton pair, and its band
.param load_low=50
.param load_high=200
.csparam load_low={load_low}
.csparam load_high={load_high}
.csparam band_start={lo_frequency-45e6}
.csparam band_stop={lo_frequency+2e6}

* tia test currents and rf node injection
iz_i bb_in bb_ip dc 0 ac 0
iz_q bb_qn bb_qp dc 0 ac 0
irf_i 0 rf_ip dc 0 ac 0
.save v(rfp) v(rfn) v(rf_p) v(rf_n)

.ic v(xdut.xquad_i.gate_a_pp)={gate_start} v(xdut.xquad_i.gate_a_np)={gate_start} v(xdut.xquad_i.gate_a_pn)={gate_start} v(xdut.xquad_i.gate_a_nn)={gate_start}
+ v(xdut.xquad_i.gate_b_pp)={gate_start} v(xdut.xquad_i.gate_b_np)={gate_start} v(xdut.xquad_i.gate_b_pn)={gate_start} v(xdut.xquad_i.gate_b_nn)={gate_start}
+ v(xdut.xquad_q.gate_a_pp)={gate_start} v(xdut.xquad_q.gate_a_np)={gate_start} v(xdut.xquad_q.gate_a_pn)={gate_start} v(xdut.xquad_q.gate_a_nn)={gate_start}
+ v(xdut.xquad_q.gate_b_pp)={gate_start} v(xdut.xquad_q.gate_b_np)={gate_start} v(xdut.xquad_q.gate_b_pn)={gate_start} v(xdut.xquad_q.gate_b_nn)={gate_start}
.save v(xdut.xquad_i.gate_a_pp) v(xdut.xquad_i.gate_a_np) v(xdut.xquad_i.gate_a_pn) v(xdut.xquad_i.gate_a_nn) v(xdut.xquad_i.gate_b_pp) v(xdut.xquad_i.gate_b_np) v(xdut.xquad_i.gate_b_pn) v(xdut.xquad_i.gate_b_nn)
+ v(xdut.xquad_q.gate_a_pp) v(xdut.xquad_q.gate_a_np) v(xdut.xquad_q.gate_a_pn) v(xdut.xquad_q.gate_a_nn) v(xdut.xquad_q.gate_b_pp) v(xdut.xquad_q.gate_b_np) v(xdut.xquad_q.gate_b_pn) v(xdut.xquad_q.gate_b_nn)

.control
set num_threads=1
alterparam vdd=$&run_supply
reset
option temp=$&run_temp
.endc

.include benches/match_steps.spice

.control
* every source at rest
alter @vf_ip[acmag] = 0
alter @vf_in[acmag] = 0
alter @vf_qp[acmag] = 0
alter @vf_qn[acmag] = 0
alter va_p_lop dc = 0
alter va_p_lon dc = 0
alter va_n_lop dc = 0
alter va_n_lon dc = 0
alter vb_lop dc = 0
alter vb_lon dc = 0

* tia with every switch off
alter @iz_i[acmag] = 1
alter @iz_q[acmag] = 1
ac lin 44 2meg 45meg
let zt_i_re = real(v(out_ip) - v(out_in))
let zt_i_im = imag(v(out_ip) - v(out_in))
let zin_i_re = real(v(bb_ip) - v(bb_in))
let zin_i_im = imag(v(bb_ip) - v(bb_in))
let zt_q_re = real(v(out_qp) - v(out_qn))
let zt_q_im = imag(v(out_qp) - v(out_qn))
let zin_q_re = real(v(bb_qp) - v(bb_qn))
let zin_q_im = imag(v(bb_qp) - v(bb_qn))
wrdata tia.dat zt_i_re zt_i_im zin_i_re zin_i_im zt_q_re zt_q_im zin_q_re zin_q_im
destroy all
alter @iz_i[acmag] = 0
alter @iz_q[acmag] = 0

* rf node of one quad, every switch off
alter @irf_i[acmag] = 1
ac lin 1 $&lo_frequency $&lo_frequency
let rf_re = real(v(rf_ip))
let rf_im = imag(v(rf_ip))
wrdata rf.dat rf_re rf_im
destroy all
alter @irf_i[acmag] = 0

* lna into two resistive loads, each side to the common mode
set wr_vecnames
unset appendwrite
let index = 0
while index < 2
  let resistance = load_low + index * (load_high - load_low)
  alter rload_p = $&resistance
  alter rload_n = $&resistance
  ac lin 48 $&band_start $&band_stop
  let load = resistance
  let out_re = real(v(rfp) - v(rfn))
  let out_im = imag(v(rfp) - v(rfn))
  let port_re = real(v(rf_p) - v(rf_n))
  let port_im = imag(v(rf_p) - v(rf_n))
  wrdata lna.dat load out_re out_im port_re port_im
  set appendwrite
  unset wr_vecnames
  destroy all
  let index = index + 1
end
set wr_vecnames
unset appendwrite

* gate waveforms with the chain's bias, set a at vg and set b at vgb
alter va_p_lop dc = $&bias_a
alter va_p_lon dc = $&bias_a
alter va_n_lop dc = $&bias_a
alter va_n_lon dc = $&bias_a
alter vb_lop dc = $&bias_b
alter vb_lon dc = $&bias_b
alter @vf_ip[dc] = $&common
alter @vf_in[dc] = $&common
alter @vf_qp[dc] = $&common
alter @vf_qn[dc] = $&common
tran 4p 3.2n 0 4p
wrdata gates.dat v(xdut.xquad_i.gate_a_pp) v(xdut.xquad_i.gate_a_np) v(xdut.xquad_i.gate_a_pn) v(xdut.xquad_i.gate_a_nn) v(xdut.xquad_i.gate_b_pp) v(xdut.xquad_i.gate_b_np) v(xdut.xquad_i.gate_b_pn) v(xdut.xquad_i.gate_b_nn)
+ v(xdut.xquad_q.gate_a_pp) v(xdut.xquad_q.gate_a_np) v(xdut.xquad_q.gate_a_pn) v(xdut.xquad_q.gate_a_nn) v(xdut.xquad_q.gate_b_pp) v(xdut.xquad_q.gate_b_np) v(xdut.xquad_q.gate_b_pn) v(xdut.xquad_q.gate_b_nn)
.endc
.end
