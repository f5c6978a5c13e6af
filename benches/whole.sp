devrix whole chain, wanted and transmit tones with s11 probes

.include spice/coils.spice
.include spice/tia.spice
.include spice/devrix.spice

.param f_lo=958e6
.param t_lo={1/f_lo}
.param f_wanted={f_lo+2e6}
.param f_tx={f_lo-45e6}
.param f_centre=942e6
.param f_edge={f_lo > 942e6 ? 925e6 : 960e6}
.param emf=4m
.param settle=1u
.param window=1u
.param edge=40p

* supplies and references
vdd vdd 0 {vdd}
ilna vdd ib_lna 100u
itia vdd ib_tia 40u
vcm vcm_src 0 0.5
rcm vcm_src vcm 10
vg vg_src 0 0.7
rg vg_src vg 10
vgb vgb_src 0 0.7
rgb vgb_src vgb 10
vflo flo 0 {f_lo/1e9}

* rf port, 2 x 50 ohm at 0 V dc, one source per tone and half
vwanted_p src_p t1_p sin(0 {emf/2} {f_wanted})
vtx_p t1_p t2_p sin(0 {emf/2} {f_tx})
vcentre_p t2_p t3_p sin(0 {emf/2} {f_centre})
vedge_p t3_p 0 sin(0 {emf/2} {f_edge})
vwanted_n src_n t1_n sin(0 {-emf/2} {f_wanted})
vtx_n t1_n t2_n sin(0 {-emf/2} {f_tx})
vcentre_n t2_n t3_n sin(0 {-emf/2} {f_centre})
vedge_n t3_n 0 sin(0 {-emf/2} {f_edge})
rsrc_p src_p rf_p 50
rsrc_n src_n rf_n 50

* lo phases, 25% through 50 ohm
vlo0 lo0_src 0 pulse(0 {vdd} {0.00*t_lo} {edge} {edge} {t_lo/4-edge} {t_lo})
vlo90 lo90_src 0 pulse(0 {vdd} {0.25*t_lo} {edge} {edge} {t_lo/4-edge} {t_lo})
vlo180 lo180_src 0 pulse(0 {vdd} {0.50*t_lo} {edge} {edge} {t_lo/4-edge} {t_lo})
vlo270 lo270_src 0 pulse(0 {vdd} {0.75*t_lo} {edge} {edge} {t_lo/4-edge} {t_lo})
rlo0 lo0_src lo0 50
rlo90 lo90_src lo90 50
rlo180 lo180_src lo180 50
rlo270 lo270_src lo270 50

* trim codes at mid scale, through 1 kohm
vone one 0 {vdd}
rti6 one ti6 1k
rtq6 one tq6 1k
rti5 0 ti5 1k
rtq5 0 tq5 1k
rti4 0 ti4 1k
rtq4 0 tq4 1k
rti3 0 ti3 1k
rtq3 0 tq3 1k
rti2 0 ti2 1k
rtq2 0 tq2 1k
rti1 0 ti1 1k
rtq1 0 tq1 1k
rti0 0 ti0 1k
rtq0 0 tq0 1k

xdut rf_p rf_n lo0 lo90 lo180 lo270
+ ti6 ti5 ti4 ti3 ti2 ti1 ti0 tq6 tq5 tq4 tq3 tq2 tq1 tq0
+ bb_ip bb_in bb_qp bb_qn ib_lna ib_tia vcm vg vgb vdd 0 devrix

* next stage
cl_ip bb_ip 0 2p
cl_in bb_in 0 2p
cl_qp bb_qp 0 2p
cl_qn bb_qn 0 2p
rl_i bb_ip bb_in 20k
rl_q bb_qp bb_qn 20k

.save v(flo) v(rf_p) v(rf_n) v(src_p) v(src_n) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(vdd) i(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10p 2u 1u 20p
let flo = v(flo)
let rf_p = v(rf_p)
let rf_n = v(rf_n)
let src_p = v(src_p)
let src_n = v(src_n)
let bb_ip = v(bb_ip)
let bb_in = v(bb_in)
let bb_qp = v(bb_qp)
let bb_qn = v(bb_qn)
let vdd = v(vdd)
let i_vdd = i(vdd)
wrdata whole.dat flo rf_p rf_n src_p src_n bb_ip bb_in bb_qp bb_qn vdd i_vdd
.endc
.end
