devrix tia loop gain, fed by one quad path with set b held off and held on

.include spice/tia.spice
.include benches/levels.spice

* supplies and references
vdd vdd 0 {vdd}
vcm vcm_src 0 {common}
rcm vcm_src vcm 10
von on_src 0 {gate_on}
ron on_src on 10
voff off_src 0 {gate_off}
roff off_src off 10
iboff vdd ib_off 20u
ibon vdd ib_on 20u

* rf nodes held at the common mode, as the tank coupling leaves them
rrf_p rf_p vcm 1k
rrf_n rf_n vcm 1k

* set b held off: every gate returns to the off level
xquad_off rf_p rf_n 0 0 off off off off off off in_off_p in_off_n 0 efp_quad
xtia_off in_off_p in_off_n out_off_p out_off_n vcm ib_off vdd 0 tia
cl_off_p out_off_p 0 2p
cl_off_n out_off_n 0 2p
rl_off out_off_p out_off_n 20k

* set b on the lon phase held on, so one path of each half reaches the tia
xquad_on rf_p rf_n 0 0 off off off off off on in_on_p in_on_n 0 efp_quad
xtia_on in_on_p in_on_n out_on_p out_on_n vcm ib_on vdd 0 tia
cl_on_p out_on_p 0 2p
cl_on_n out_on_n 0 2p
rl_on out_on_p out_on_n 20k

.control
set num_threads=1
let pi = 3.14159265358979

* settled state from a start at zero
save v(xtia_off.xamp.cs) v(xtia_on.xamp.cs) v(out_off_p) v(out_off_n) v(out_on_p) v(out_on_n) v(vdd)
tran 10n 10u uic
meas tran cs_off_v find v(xtia_off.xamp.cs) at=10u
meas tran cs_on_v find v(xtia_on.xamp.cs) at=10u
meas tran supply_v find v(vdd) at=10u
let outcm_off = v(out_off_p)/2 + v(out_off_n)/2
let outcm_on = v(out_on_p)/2 + v(out_on_n)/2
meas tran outcm_off_v find outcm_off at=10u
meas tran outcm_on_v find outcm_on at=10u

* the ac runs must start from that state
op
let op_error_mv = 1000 * max(abs(v(xtia_off.xamp.cs) - tran1.cs_off_v), abs(v(xtia_on.xamp.cs) - tran1.cs_on_v))
let tail_vdsat_v = abs(@m.xtia_off.xamp.xmtail.msky130_fd_pr__pfet_01v8[vdsat])
let tail_headroom_v = tran1.supply_v - max(tran1.cs_off_v, tran1.cs_on_v)
let tail_margin_v = tail_headroom_v - tail_vdsat_v - 0.1
let pair_source_off_v = tran1.cs_off_v
let pair_source_on_v = tran1.cs_on_v
print op_error_mv tail_vdsat_v tail_headroom_v tail_margin_v pair_source_off_v pair_source_on_v
print tran1.outcm_off_v tran1.outcm_on_v

* tian runs, differential then common mode
alterparam tian_vp=1
alterparam tian_vn=-1
reset
ac dec 40 1k 2g
let v1_dm_off = (v(out_off_p) - v(out_off_n)) / 2
let c1_dm_off = (i(v.xtia_off.vtianp) - i(v.xtia_off.vtiann)) / 2
let v1_dm_on = (v(out_on_p) - v(out_on_n)) / 2
let c1_dm_on = (i(v.xtia_on.vtianp) - i(v.xtia_on.vtiann)) / 2
alterparam tian_vp=0
alterparam tian_vn=0
alterparam tian_ip=1
alterparam tian_in=-1
reset
ac dec 40 1k 2g
let v2_dm_off = (v(out_off_p) - v(out_off_n)) / 2
let c2_dm_off = (i(v.xtia_off.vtianp) - i(v.xtia_off.vtiann)) / 2
let v2_dm_on = (v(out_on_p) - v(out_on_n)) / 2
let c2_dm_on = (i(v.xtia_on.vtianp) - i(v.xtia_on.vtiann)) / 2
alterparam tian_ip=0
alterparam tian_in=0
alterparam tian_vp=1
alterparam tian_vn=1
reset
ac dec 40 1k 2g
let v1_cm_off = (v(out_off_p) + v(out_off_n)) / 2
let c1_cm_off = (i(v.xtia_off.vtianp) + i(v.xtia_off.vtiann)) / 2
let v1_cm_on = (v(out_on_p) + v(out_on_n)) / 2
let c1_cm_on = (i(v.xtia_on.vtianp) + i(v.xtia_on.vtiann)) / 2
alterparam tian_vp=0
alterparam tian_vn=0
alterparam tian_ip=1
alterparam tian_in=1
reset
ac dec 40 1k 2g
let v2_cm_off = (v(out_off_p) + v(out_off_n)) / 2
let c2_cm_off = (i(v.xtia_off.vtianp) + i(v.xtia_off.vtiann)) / 2
let v2_cm_on = (v(out_on_p) + v(out_on_n)) / 2
let c2_cm_on = (i(v.xtia_on.vtianp) + i(v.xtia_on.vtiann)) / 2

* tian's loop gain from the two injections
let t_dm_off = -1 / (1 - 1 / (2 * (ac1.c1_dm_off * ac2.v2_dm_off - ac1.v1_dm_off * ac2.c2_dm_off) - ac1.v1_dm_off - ac2.c2_dm_off))
let t_dm_on = -1 / (1 - 1 / (2 * (ac1.c1_dm_on * ac2.v2_dm_on - ac1.v1_dm_on * ac2.c2_dm_on) - ac1.v1_dm_on - ac2.c2_dm_on))
let t_cm_off = -1 / (1 - 1 / (2 * (ac3.c1_cm_off * v2_cm_off - ac3.v1_cm_off * c2_cm_off) - ac3.v1_cm_off - c2_cm_off))
let t_cm_on = -1 / (1 - 1 / (2 * (ac3.c1_cm_on * v2_cm_on - ac3.v1_cm_on * c2_cm_on) - ac3.v1_cm_on - c2_cm_on))
let g_dm_off = db(t_dm_off)
let g_dm_on = db(t_dm_on)
let g_cm_off = db(t_cm_off)
let g_cm_on = db(t_cm_on)
let p_dm_off = 180 / pi * cph(t_dm_off)
let p_dm_on = 180 / pi * cph(t_dm_on)
let p_cm_off = 180 / pi * cph(t_cm_off)
let p_cm_on = 180 / pi * cph(t_cm_on)

meas ac dc_loop_gain_db find g_dm_off at=1k
meas ac loop_gain_2mhz_off_db find g_dm_off at=2meg
meas ac loop_gain_2mhz_on_db find g_dm_on at=2meg
meas ac ugf_off_hz when g_dm_off=0 fall=last
meas ac ugf_on_hz when g_dm_on=0 fall=last
meas ac cm_ugf_off_hz when g_cm_off=0 fall=last
meas ac cm_ugf_on_hz when g_cm_on=0 fall=last
meas ac phase_off find p_dm_off at=ugf_off_hz
meas ac phase_on find p_dm_on at=ugf_on_hz
meas ac cm_phase_off find p_cm_off at=cm_ugf_off_hz
meas ac cm_phase_on find p_cm_on at=cm_ugf_on_hz
let phase_margin_off_deg = 180 + phase_off
let phase_margin_on_deg = 180 + phase_on
let cm_phase_margin_off_deg = 180 + cm_phase_off
let cm_phase_margin_on_deg = 180 + cm_phase_on
set wr_singlescale
set wr_vecnames
wrdata tia_loop.dat g_dm_off p_dm_off g_dm_on p_dm_on g_cm_off p_cm_off g_cm_on p_cm_on
echo "phase_margin_deg = $&phase_margin_off_deg"
echo "phase_margin_deg = $&phase_margin_on_deg"
echo "cm_phase_margin_deg = $&cm_phase_margin_off_deg"
echo "cm_phase_margin_deg = $&cm_phase_margin_on_deg"
print phase_margin_off_deg phase_margin_on_deg cm_phase_margin_off_deg cm_phase_margin_on_deg
print dc_loop_gain_db loop_gain_2mhz_off_db loop_gain_2mhz_on_db ugf_off_hz ugf_on_hz cm_ugf_off_hz cm_ugf_on_hz
.endc
.end
