* devrix chain fixture: supplies, references, lo, trim code 64, next-stage load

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

