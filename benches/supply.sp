devrix supply current of each block, bias pin voltages and lo drive, lo running and no rf signal
.include ../../build/kit/tt.spice
.include ../../build/xschem/lna.spice
.include ../../build/xschem/lo_buffer.spice
.include ../../build/xschem/opamp.spice
.include ../../build/merged/efp_quad.spice
.include ../../build/merged/trim_dac.spice
.include ../../spice/coils.spice
.include ../../spice/tia.spice
.include ../../spice/devrix.spice
.temp 27
.param supply=1.8

.param f_lo=958e6
.param t_lo={1/f_lo}
.param edge=40p
.csparam start=0.3e-6
.csparam stop={0.3e-6+96*t_lo}
.csparam supply={supply}
.csparam f_lo={f_lo}

* supply, one branch a block
vdd vdd 0 {supply}
vlna vdd vdd_lna 0
vbuf0 vdd vdd_buf0 0
vbuf90 vdd vdd_buf90 0
vbuf180 vdd vdd_buf180 0
vbuf270 vdd vdd_buf270 0
vdac_i vdd vdd_dac_i 0
vdac_q vdd vdd_dac_q 0
vtia_i vdd vdd_tia_i 0
vtia_q vdd vdd_tia_q 0

* bias and references
ilna vdd ib_lna 100u
itia vdd ib_tia 40u
vcm vcm_src 0 0.5
rcm vcm_src vcm 10
vg vg_src 0 0.7
rg vg_src vg 10
vgb vgb_src 0 0.7
rgb vgb_src vgb 10

* lo phases, 25% through 50 ohm
vlo0 lo0_src 0 pulse(0 {supply} {0.00*t_lo} {edge} {edge} {t_lo/4-edge} {t_lo})
vlo90 lo90_src 0 pulse(0 {supply} {0.25*t_lo} {edge} {edge} {t_lo/4-edge} {t_lo})
vlo180 lo180_src 0 pulse(0 {supply} {0.50*t_lo} {edge} {edge} {t_lo/4-edge} {t_lo})
vlo270 lo270_src 0 pulse(0 {supply} {0.75*t_lo} {edge} {edge} {t_lo/4-edge} {t_lo})
rlo0 lo0_src lo0 50
rlo90 lo90_src lo90 50
rlo180 lo180_src lo180 50
rlo270 lo270_src lo270 50

* both codes at 64
vcode code_high 0 {supply}
rcode_i code_high trim_i6 1k
rcode_q code_high trim_q6 1k

* rf port terminated, 2 x 50 ohm at 0 V
rsrc_p rf_p 0 50
rsrc_n rf_n 0 50

* top level of spice/devrix.spice with a supply branch for each block
xfront rf_p rf_n dp dn ib_lna vdd_lna 0 lna_input
xload dp dn rfp rfn vdd_lna lna_load
cw_rfp rfp 0 60f
cw_rfn rfn 0 60f
xbuf0 lo0 lo0_gate vdd_buf0 0 lo_buffer
xbuf90 lo90 lo90_gate vdd_buf90 0 lo_buffer
xbuf180 lo180 lo180_gate vdd_buf180 0 lo_buffer
xbuf270 lo270 lo270_gate vdd_buf270 0 lo_buffer
xdac_i 0 0 0 0 0 0 trim_i6 vg trim_out_i trim_mid_i vdd_dac_i 0 trim_dac
xdac_q 0 0 0 0 0 0 trim_q6 vg trim_out_q trim_mid_q vdd_dac_q 0 trim_dac
xquad_i rfp rfn lo0_gate lo180_gate trim_out_i trim_out_i trim_mid_i trim_mid_i vgb vgb
+ vgi_p vgi_n 0 efp_quad
xquad_q rfp rfn lo270_gate lo90_gate trim_out_q trim_out_q trim_mid_q trim_mid_q vgb vgb
+ vgq_p vgq_n 0 efp_quad
xtia_i vgi_p vgi_n bb_ip bb_in vcm ib_tia vdd_tia_i 0 tia
xtia_q vgq_p vgq_n bb_qp bb_qn vcm ib_tia vdd_tia_q 0 tia

* next stage
cl_ip bb_ip 0 2p
cl_in bb_in 0 2p
cl_qp bb_qp 0 2p
cl_qn bb_qn 0 2p
rl_i bb_ip bb_in 20k
rl_q bb_qp bb_qn 20k

.save i(vdd) i(vlna) i(vbuf0) i(vbuf90) i(vbuf180) i(vbuf270) i(vdac_i) i(vdac_q) i(vtia_i) i(vtia_q)
.save i(vcm) i(vg) i(vgb) v(ib_lna) v(ib_tia) v(vcm) v(vg) v(vgb)
.save v(lo0) v(lo90) v(lo180) v(lo270) v(lo0_src) v(lo90_src) v(lo180_src) v(lo270_src)

.control
set num_threads=1
tran 10p $&stop $&start 20p

* supply current of each block, whole lo periods
meas tran total avg i(vdd) from=$&start to=$&stop
meas tran lna avg i(vlna) from=$&start to=$&stop
meas tran buf0 avg i(vbuf0) from=$&start to=$&stop
meas tran buf90 avg i(vbuf90) from=$&start to=$&stop
meas tran buf180 avg i(vbuf180) from=$&start to=$&stop
meas tran buf270 avg i(vbuf270) from=$&start to=$&stop
meas tran dac_i avg i(vdac_i) from=$&start to=$&stop
meas tran dac_q avg i(vdac_q) from=$&start to=$&stop
meas tran tia_i avg i(vtia_i) from=$&start to=$&stop
meas tran tia_q avg i(vtia_q) from=$&start to=$&stop
let total_ma = -1000 * total
let lna_ma = 1000 * lna
let lo_buffers_ma = 1000 * (buf0 + buf90 + buf180 + buf270)
let buffer_spread_ma = 1000 * (max(max(buf0, buf90), max(buf180, buf270)) - min(min(buf0, buf90), min(buf180, buf270)))
let tia_i_ma = 1000 * tia_i
let tia_q_ma = 1000 * tia_q
let dacs_ua = 1e6 * (dac_i + dac_q)
echo "total_ma = $&total_ma"
echo "lna_ma = $&lna_ma"
echo "lo_buffers_ma = $&lo_buffers_ma"
echo "buffer_spread_ma = $&buffer_spread_ma"
echo "tia_i_ma = $&tia_i_ma"
echo "tia_q_ma = $&tia_q_ma"
echo "dacs_ua = $&dacs_ua"

* bias pins and references
meas tran ib_lna_v avg v(ib_lna) from=$&start to=$&stop
meas tran ib_tia_v avg v(ib_tia) from=$&start to=$&stop
meas tran vcm_cur avg i(vcm) from=$&start to=$&stop
meas tran vg_cur avg i(vg) from=$&start to=$&stop
meas tran vgb_cur avg i(vgb) from=$&start to=$&stop
let vcm_ua = -1e6 * vcm_cur
let vg_ua = -1e6 * vg_cur
let vgb_ua = -1e6 * vgb_cur
echo "ib_lna_v = $&ib_lna_v"
echo "ib_tia_v = $&ib_tia_v"
echo "vcm_ua = $&vcm_ua"
echo "vg_ua = $&vg_ua"
echo "vgb_ua = $&vgb_ua"

* lo drive, charge into each pin over whole periods and the capacitance that it implies
let i_lo0 = abs(v(lo0_src) - v(lo0)) / 50
let i_lo90 = abs(v(lo90_src) - v(lo90)) / 50
let i_lo180 = abs(v(lo180_src) - v(lo180)) / 50
let i_lo270 = abs(v(lo270_src) - v(lo270)) / 50
meas tran lo0_a avg i_lo0 from=$&start to=$&stop
meas tran lo90_a avg i_lo90 from=$&start to=$&stop
meas tran lo180_a avg i_lo180 from=$&start to=$&stop
meas tran lo270_a avg i_lo270 from=$&start to=$&stop
let scale = 1e15 / (2 * $&supply * $&f_lo)
let lo0_ff = lo0_a * scale
let lo90_ff = lo90_a * scale
let lo180_ff = lo180_a * scale
let lo270_ff = lo270_a * scale
echo "lo_input_ff = $&lo0_ff"
echo "lo_input_ff = $&lo90_ff"
echo "lo_input_ff = $&lo180_ff"
echo "lo_input_ff = $&lo270_ff"
.endc
.end
