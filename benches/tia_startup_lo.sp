devrix tia start-up with its quad path and the lo running from the start of the supply ramp

.include spice/tia.spice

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
ib vramp ib 20u

* lo through 50 ohm, 25% from the bench
vlo0 lo0_src 0 pulse(0 {vdd} 0 {edge} {edge} {t_lo/4-edge} {t_lo})
vlo180 lo180_src 0 pulse(0 {vdd} {0.5*t_lo} {edge} {edge} {t_lo/4-edge} {t_lo})
rlo0 lo0_src lo0 50
rlo180 lo180_src lo180 50

xbuf_p lo0 gate_p vramp 0 lo_buffer
xbuf_n lo180 gate_n vramp 0 lo_buffer
xquad rf_p rf_n gate_p gate_n vg vg vg vg vg vg in_p in_n 0 efp_quad
xtia in_p in_n out_p out_n vcm ib vramp 0 tia

vflo flo 0 {f_lo/1e9}

* rf nodes through the tank coupling, and the next stage
rrf_p rf_p 0 100k
rrf_n rf_n 0 100k
cl_p out_p 0 2p
cl_n out_n 0 2p
rl out_p out_n 20k

.save v(out_p) v(out_n) v(flo)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1n 5.5u 0 uic
wrdata startup.dat v(flo) v(out_p) v(out_n)
.endc
.end
