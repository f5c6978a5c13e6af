* devrix receive front end

* gate coils, dc blocks and the lna with its degeneration
.subckt lna_input rf_p rf_n dp dn ib vdd vss
xlg_p rf_p gate_coil_p coil_gate l=22.6n
xlg_n rf_n gate_coil_n coil_gate l=22.6n
xcdc_p gate_coil_p gp sky130_fd_pr__cap_mim_m3_1 w=70 l=70 mf=1 m=1
xcdc_n gate_coil_n gn sky130_fd_pr__cap_mim_m3_1 w=70 l=70 mf=1 m=1
xlna gp gn sp sn dp dn ib vdd vss lna
xls_p sp vss coil_degen l=2n
xls_n sn vss coil_degen l=2n
.ends lna_input

* tank and coupling onto the shared rf nodes
.subckt lna_load dp dn rfp rfn vdd
xlt_p vdd dp coil_tank l=21.5n
xlt_n vdd dn coil_tank l=21.5n
xcc_p dp rfp sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mf=1 m=1
xcc_n dn rfn sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mf=1 m=1
.ends lna_load

.subckt devrix rf_p rf_n lo0 lo90 lo180 lo270
+ trim_i6 trim_i5 trim_i4 trim_i3 trim_i2 trim_i1 trim_i0
+ trim_q6 trim_q5 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+ bb_ip bb_in bb_qp bb_qn ib_lna ib_tia vcm vg vgb vdd vss

* lna and its load
xfront rf_p rf_n dp dn ib_lna vdd vss lna_input
xload dp dn rfp rfn vdd lna_load
cw_rfp rfp vss 60f
cw_rfn rfn vss 60f

* lo buffers
xbuf0 lo0 lo0_gate vdd vss lo_buffer
xbuf90 lo90 lo90_gate vdd vss lo_buffer
xbuf180 lo180 lo180_gate vdd vss lo_buffer
xbuf270 lo270 lo270_gate vdd vss lo_buffer

* trim dacs, set-a bias of the bbp half at out and of the bbn half at mid
xdac_i trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_i6 vg trim_out_i trim_mid_i vdd vss trim_dac
xdac_q trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5 trim_q6 vg trim_out_q trim_mid_q vdd vss trim_dac

* quads, q on lo270 and lo90 so the upper sideband lands at positive frequency in i + jq
xquad_i rfp rfn lo0_gate lo180_gate trim_out_i trim_out_i trim_mid_i trim_mid_i vgb vgb
+ vgi_p vgi_n vss efp_quad
xquad_q rfp rfn lo270_gate lo90_gate trim_out_q trim_out_q trim_mid_q trim_mid_q vgb vgb
+ vgq_p vgq_n vss efp_quad

* tias
xtia_i vgi_p vgi_n bb_ip bb_in vcm ib_tia vdd vss tia
xtia_q vgq_p vgq_n bb_qp bb_qn vcm ib_tia vdd vss tia
.ends devrix
