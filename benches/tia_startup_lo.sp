devrix tia start-up in the chain slice, both quads and both tias on the shared rf nodes, lo running

.include spice/coils.spice
.include spice/tia.spice
.include spice/devrix.spice

.param f_lo=958e6
.param t_lo={1/f_lo}
.param edge=40p
.param ramp=1u

* supply ramp with bias present from the start
vramp vramp 0 pwl(0 0 {ramp} {vdd})
vcm vcm_src 0 0.5
rcm vcm_src vcm 10
vg vg_src 0 0.7
rg vg_src vg 10
ib vramp ib 40u
vflo flo 0 {f_lo/1e9}

* lo phases through 50 ohm
vlo0 lo0_src 0 pulse(0 {vdd} {0.00*t_lo} {edge} {edge} {t_lo/4-edge} {t_lo})
vlo90 lo90_src 0 pulse(0 {vdd} {0.25*t_lo} {edge} {edge} {t_lo/4-edge} {t_lo})
vlo180 lo180_src 0 pulse(0 {vdd} {0.50*t_lo} {edge} {edge} {t_lo/4-edge} {t_lo})
vlo270 lo270_src 0 pulse(0 {vdd} {0.75*t_lo} {edge} {edge} {t_lo/4-edge} {t_lo})
rlo0 lo0_src lo0 50
rlo90 lo90_src lo90 50
rlo180 lo180_src lo180 50
rlo270 lo270_src lo270 50

* lna tank and coupling of the top level, with the lna's drains left open
xload dp dn rfp rfn vramp lna_load

xbuf0 lo0 lo0_gate vramp 0 lo_buffer
xbuf90 lo90 lo90_gate vramp 0 lo_buffer
xbuf180 lo180 lo180_gate vramp 0 lo_buffer
xbuf270 lo270 lo270_gate vramp 0 lo_buffer
xquad_i rfp rfn lo0_gate lo180_gate vg vg vg vg vg vg in_ip in_in 0 efp_quad
xquad_q rfp rfn lo270_gate lo90_gate vg vg vg vg vg vg in_qp in_qn 0 efp_quad
xtia_i in_ip in_in out_ip out_in vcm ib vramp 0 tia
xtia_q in_qp in_qn out_qp out_qn vcm ib vramp 0 tia

* next stage
cl_ip out_ip 0 2p
cl_in out_in 0 2p
cl_qp out_qp 0 2p
cl_qn out_qn 0 2p
rl_i out_ip out_in 20k
rl_q out_qp out_qn 20k

.save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(flo)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1n 2.75u 0 uic
wrdata startup.dat v(flo) v(out_ip) v(out_in) v(out_qp) v(out_qn)
.endc
.end
