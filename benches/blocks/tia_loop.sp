tia loop gain with set b off and on
.include ../../build/kit/tt.spice
.include ../../build/xschem/opamp.spice
.include ../../spice/tia.spice
.temp 27
.param supply=1.8
.csparam supply={supply}

* supplies and bias
vdd vdd 0 {supply}
vss vss 0 0
vcm vcm 0 0.5
iiboff vdd iboff 20u
iibon vdd ibon 20u

* set b off, about 1 pf per input
coffp inoffp vss 1p
coffn inoffn vss 1p
xoff inoffp inoffn outoffp outoffn vcm iboff vdd vss tia
cloffp outoffp vss 2p
cloffn outoffn vss 2p
rloff outoffp outoffn 20k

* set b on, switch and rm-cm held on
rswonp inonp anonp 25
rswonn inonn anonn 25
rmonp anonp cmonp 45
rmonn anonn cmonn 45
cmonp cmonp vss 83p
cmonn cmonn vss 83p
xon inonp inonn outonp outonn vcm ibon vdd vss tia
clonp outonp vss 2p
clonn outonn vss 2p
rlon outonp outonn 20k

.control
set num_threads=1
let pi = 3.14159265358979

* settled state from a start at zero
save v(xoff.xamp.cs) v(xon.xamp.cs) v(xoff.xamp.cs_cm) v(outoffp) v(outoffn) v(outonp) v(outonn) v(inoffp) v(inonp) i(vdd)
tran 10n 10u uic
meas tran cs_off_v find v(xoff.xamp.cs) at=10u
meas tran cs_on_v find v(xon.xamp.cs) at=10u
meas tran cscm_off_v find v(xoff.xamp.cs_cm) at=10u
let outcm_off = v(outoffp)/2 + v(outoffn)/2
let outcm_on = v(outonp)/2 + v(outonn)/2
meas tran outcm_off_v find outcm_off at=10u
meas tran outcm_on_v find outcm_on at=10u
meas tran supply_ua find i(vdd) at=10u
let tail_headroom_v = supply - cs_off_v
let tail_headroom_on_v = supply - cs_on_v
let cmfb_headroom_v = supply - cscm_off_v
let opamp_ma = -supply_ua / 2 * 1000
print tail_headroom_v tail_headroom_on_v cmfb_headroom_v opamp_ma outcm_off_v outcm_on_v

* operating point for the ac runs must match the settled one
op
let tail_vdsat_v = abs(@m.xoff.xamp.xmtail.msky130_fd_pr__pfet_01v8[vdsat])
let cmtail_vdsat_v = abs(@m.xoff.xamp.xmctail.msky130_fd_pr__pfet_01v8[vdsat])
let op_error_mv = 1000 * abs(v(xoff.xamp.cs) - tran1.cs_off_v)
let op_outcm_v = v(outoffp)/2 + v(outoffn)/2
print tail_vdsat_v cmtail_vdsat_v op_error_mv op_outcm_v
print v(xoff.xamp.first_p) v(xoff.xamp.cmfb) v(xoff.xamp.pbias) v(inoffp) v(outoffp)

* tian runs, differential then common mode
alterparam tian_vp=1
alterparam tian_vn=-1
reset
ac dec 40 1k 2g
let v1_dm_off = (v(outoffp) - v(outoffn)) / 2
let c1_dm_off = (i(v.xoff.vtianp) - i(v.xoff.vtiann)) / 2
let v1_dm_on = (v(outonp) - v(outonn)) / 2
let c1_dm_on = (i(v.xon.vtianp) - i(v.xon.vtiann)) / 2
alterparam tian_vp=0
alterparam tian_vn=0
alterparam tian_ip=1
alterparam tian_in=-1
reset
ac dec 40 1k 2g
let v2_dm_off = (v(outoffp) - v(outoffn)) / 2
let c2_dm_off = (i(v.xoff.vtianp) - i(v.xoff.vtiann)) / 2
let v2_dm_on = (v(outonp) - v(outonn)) / 2
let c2_dm_on = (i(v.xon.vtianp) - i(v.xon.vtiann)) / 2
alterparam tian_ip=0
alterparam tian_in=0
alterparam tian_vp=1
alterparam tian_vn=1
reset
ac dec 40 1k 2g
let v1_cm_off = (v(outoffp) + v(outoffn)) / 2
let c1_cm_off = (i(v.xoff.vtianp) + i(v.xoff.vtiann)) / 2
let v1_cm_on = (v(outonp) + v(outonn)) / 2
let c1_cm_on = (i(v.xon.vtianp) + i(v.xon.vtiann)) / 2
alterparam tian_vp=0
alterparam tian_vn=0
alterparam tian_ip=1
alterparam tian_in=1
reset
ac dec 40 1k 2g
let v2_cm_off = (v(outoffp) + v(outoffn)) / 2
let c2_cm_off = (i(v.xoff.vtianp) + i(v.xoff.vtiann)) / 2
let v2_cm_on = (v(outonp) + v(outonn)) / 2
let c2_cm_on = (i(v.xon.vtianp) + i(v.xon.vtiann)) / 2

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

meas ac dc_gain_db find g_dm_off at=1k
meas ac loop_2m_off_db find g_dm_off at=2meg
meas ac loop_2m_on_db find g_dm_on at=2meg
meas ac loop_45m_off_db find g_dm_off at=45meg
meas ac loop_45m_on_db find g_dm_on at=45meg
meas ac cm_dc_gain_db find g_cm_off at=1k
meas ac ugf_off_hz when g_dm_off=0 fall=last
meas ac ugf_on_hz when g_dm_on=0 fall=last
meas ac cm_ugf_off_hz when g_cm_off=0 fall=last
meas ac cm_ugf_on_hz when g_cm_on=0 fall=last
meas ac ph_off find p_dm_off at=ugf_off_hz
meas ac ph_on find p_dm_on at=ugf_on_hz
meas ac cmph_off find p_cm_off at=cm_ugf_off_hz
meas ac cmph_on find p_cm_on at=cm_ugf_on_hz
let phase_margin_deg_off = 180 + ph_off
let phase_margin_deg_on = 180 + ph_on
let cm_phase_margin_deg_off = 180 + cmph_off
let cm_phase_margin_deg_on = 180 + cmph_on
let closed_off = db(t_dm_off / (1 + t_dm_off))
let closed_on = db(t_dm_on / (1 + t_dm_on))
meas ac loop_loss_2m_off_db find closed_off at=2meg
meas ac loop_loss_2m_on_db find closed_on at=2meg
print phase_margin_deg_off phase_margin_deg_on cm_phase_margin_deg_off cm_phase_margin_deg_on
print dc_gain_db cm_dc_gain_db ugf_off_hz ugf_on_hz cm_ugf_off_hz cm_ugf_on_hz
print loop_2m_off_db loop_2m_on_db loop_45m_off_db loop_45m_on_db loop_loss_2m_off_db loop_loss_2m_on_db
print tail_headroom_v tail_vdsat_v cs_off_v cs_on_v
.endc
.end
