devrix two-tone im2, blockers at 45 and 43 MHz below the lo, no wanted tone

.include spice/coils.spice
.include spice/tia.spice
.include spice/devrix.spice
.include benches/levels.spice

* solver
.option klu

.param f_lo={lo_frequency}
.param t_lo={1/f_lo}
.param f_far={f_lo-45e6}
.param f_near={f_lo-43e6}
.param tone_dbm=-22
.param edge=40p
.param code_i={reset_code}
.param code_q={reset_code}

* available power from the 100 ohm differential source is emf^2 / (8 * 100 ohm) for a peak emf,
* so -22 dBm a tone takes 71 mV, 3 dB above the desense bench's blocker, so that
* the IM2 at codes 0 and 127 of the finer trim step stands well above the code-64 run
.param emf={sqrt(8*2*source_resistance*pow(10, tone_dbm/10-3))}

.include benches/chain_fixture.spice
.include benches/lo_drive.spice

* every switch gate starts near its settled low level, vg less its share of the 25% pulse,
* because the coupling caps and bias resistors settle with a 0.2 us time constant, which left
* several mV of 2 MHz content in the fit window
.ic v(xdut.xquad_i.gate_a_pp)={gate_start} v(xdut.xquad_i.gate_a_np)={gate_start} v(xdut.xquad_i.gate_a_pn)={gate_start} v(xdut.xquad_i.gate_a_nn)={gate_start}
+ v(xdut.xquad_i.gate_b_pp)={gate_start} v(xdut.xquad_i.gate_b_np)={gate_start} v(xdut.xquad_i.gate_b_pn)={gate_start} v(xdut.xquad_i.gate_b_nn)={gate_start}
.ic v(xdut.xquad_q.gate_a_pp)={gate_start} v(xdut.xquad_q.gate_a_np)={gate_start} v(xdut.xquad_q.gate_a_pn)={gate_start} v(xdut.xquad_q.gate_a_nn)={gate_start}
+ v(xdut.xquad_q.gate_b_pp)={gate_start} v(xdut.xquad_q.gate_b_np)={gate_start} v(xdut.xquad_q.gate_b_pn)={gate_start} v(xdut.xquad_q.gate_b_nn)={gate_start}

* rf port, 2 x 50 ohm at 0 V dc, one source per tone and half
vfar_p src_p t1_p sin(0 {emf/2} {f_far})
vnear_p t1_p 0 sin(0 {emf/2} {f_near})
vfar_n src_n t1_n sin(0 {-emf/2} {f_far})
vnear_n t1_n 0 sin(0 {-emf/2} {f_near})
rsrc_p src_p rf_p {source_resistance}
rsrc_n src_n rf_n {source_resistance}

.save v(flo) v(rf_p) v(rf_n) v(src_p) v(src_n) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10p 1u 0.49u 20p
wrdata im2.dat v(flo) v(rf_p) v(rf_n) v(src_p) v(src_n) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
.endc
.end
