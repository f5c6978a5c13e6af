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
* end of the run; the fit window is its last 0.5 us, and data are kept from 0.49 us
.param stop=1u
.csparam run_stop={stop}
.param edge=40p
.param code_i={reset_code}
.param code_q={reset_code}

* available power from the 100 ohm differential source is emf^2 / (8 * 100 ohm) for a peak emf,
* so -22 dBm a tone takes 71 mV, 3 dB above the desense bench's blocker, so that
* the IM2 at codes 0 and 127 of the finer trim step stands well above the code-64 run
.param emf={sqrt(8*2*source_resistance*pow(10, tone_dbm/10-3))}

.include benches/chain_fixture.spice
.include benches/lo_drive.spice
.include benches/chain_preset.spice

* rf port, 2 x 50 ohm at 0 V dc, one source per tone and half
vfar_p src_p t1_p sin(0 {emf/2} {f_far})
vnear_p t1_p 0 sin(0 {emf/2} {f_near})
vfar_n src_n t1_n sin(0 {-emf/2} {f_far})
vnear_n t1_n 0 sin(0 {-emf/2} {f_near})
rsrc_p src_p rf_p {source_resistance}
rsrc_n src_n rf_n {source_resistance}

.save v(flo) v(rf_p) v(rf_n) v(src_p) v(src_n) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
.save v(xdut.trim_out_i) v(xdut.trim_mid_i) v(xdut.trim_out_q) v(xdut.trim_mid_q)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* ladder outputs of these codes and this draw
* The bypass gives out an 18 us time constant, so its preset must be its exact dc level. No dc
* current reaches the ports, so the operating point gives it, and the draw holds across reset.
op
let out_i = v(xdut.trim_out_i)
let mid_i = v(xdut.trim_mid_i)
let out_q = v(xdut.trim_out_q)
let mid_q = v(xdut.trim_mid_q)
alterparam preset_out_i = $&out_i
alterparam preset_mid_i = $&mid_i
alterparam preset_out_q = $&out_q
alterparam preset_mid_q = $&mid_q

* mixer and rf common mode under these tones
* The blockers lift both, and the cm capacitors settle them with 0.85 us, which drags out through
* the switches' gate capacitance. The levels are from a 2 us run at tt with codes 64.
alterparam mixer_level = 0.5082
alterparam rf_level = 0.5333
reset

tran 10p $&run_stop 0.49u 20p
wrdata im2.dat v(flo) v(rf_p) v(rf_n) v(src_p) v(src_n) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(xdut.trim_out_i) v(xdut.trim_mid_i) v(xdut.trim_out_q) v(xdut.trim_mid_q)
.endc
.end
