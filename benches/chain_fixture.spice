* devrix chain fixture: supplies, references, lo, trim codes, next-stage load

* supplies and references
vdd vdd 0 {vdd}
ilna vdd ib_lna 100u
itia vdd ib_tia 40u
vcm vcm_src 0 {common}
rcm vcm_src vcm 10
vg vg_src 0 {bias_a}
rg vg_src vg 10
vgb vgb_src 0 {bias_b}
rgb vgb_src vgb 10
vflo flo 0 {f_lo/1e9}

* trim codes from the deck's code_i and code_q, each bit through 1 kohm
vti6 ti6_set 0 {vdd*(floor(code_i/64)-2*floor(code_i/128))}
vtq6 tq6_set 0 {vdd*(floor(code_q/64)-2*floor(code_q/128))}
vti5 ti5_set 0 {vdd*(floor(code_i/32)-2*floor(code_i/64))}
vtq5 tq5_set 0 {vdd*(floor(code_q/32)-2*floor(code_q/64))}
vti4 ti4_set 0 {vdd*(floor(code_i/16)-2*floor(code_i/32))}
vtq4 tq4_set 0 {vdd*(floor(code_q/16)-2*floor(code_q/32))}
vti3 ti3_set 0 {vdd*(floor(code_i/8)-2*floor(code_i/16))}
vtq3 tq3_set 0 {vdd*(floor(code_q/8)-2*floor(code_q/16))}
vti2 ti2_set 0 {vdd*(floor(code_i/4)-2*floor(code_i/8))}
vtq2 tq2_set 0 {vdd*(floor(code_q/4)-2*floor(code_q/8))}
vti1 ti1_set 0 {vdd*(floor(code_i/2)-2*floor(code_i/4))}
vtq1 tq1_set 0 {vdd*(floor(code_q/2)-2*floor(code_q/4))}
vti0 ti0_set 0 {vdd*(floor(code_i/1)-2*floor(code_i/2))}
vtq0 tq0_set 0 {vdd*(floor(code_q/1)-2*floor(code_q/2))}
rti6 ti6_set ti6 1k
rtq6 tq6_set tq6 1k
rti5 ti5_set ti5 1k
rtq5 tq5_set tq5 1k
rti4 ti4_set ti4 1k
rtq4 tq4_set tq4 1k
rti3 ti3_set ti3 1k
rtq3 tq3_set tq3 1k
rti2 ti2_set ti2 1k
rtq2 tq2_set tq2 1k
rti1 ti1_set ti1 1k
rtq1 tq1_set tq1 1k
rti0 ti0_set ti0 1k
rtq0 tq0_set tq0 1k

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

