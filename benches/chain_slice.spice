* chain slice: the lna tank and coupling of the top level with the lna's drains left open, the lo
* buffers, both quads and both tias on the shared rf nodes, all on the deck's supply node

xload dp dn rfp rfn supply lna_load

xbuf0 lo0 lo0_gate supply 0 lo_buffer
xbuf90 lo90 lo90_gate supply 0 lo_buffer
xbuf180 lo180 lo180_gate supply 0 lo_buffer
xbuf270 lo270 lo270_gate supply 0 lo_buffer
xquad_i rfp rfn lo0_gate lo180_gate vg vg vg vg vg vg in_ip in_in 0 efp_quad
xquad_q rfp rfn lo270_gate lo90_gate vg vg vg vg vg vg in_qp in_qn 0 efp_quad
xtia_i in_ip in_in out_ip out_in vcm ib supply 0 tia
xtia_q in_qp in_qn out_qp out_qn vcm ib supply 0 tia

* next stage
cl_ip out_ip 0 2p
cl_in out_in 0 2p
cl_qp out_qp 0 2p
cl_qn out_qn 0 2p
rl_i out_ip out_in 20k
rl_q out_qp out_qn 20k
