* efp_quad and lo_buffer, both quads at 958 MHz with wanted tone and tx leak

.include ../../build/kit/tt.spice
.include ../../build/xschem/lo_buffer.spice
.include ../../build/xschem/efp_quad.spice
.temp 27

.param supply=1.8 flo=958e6 per={1/flo} edge=40p
.param fwant={flo+2e6} fleak={flo-45e6}
* the leak is sized to put about 1.25 mA into each rf node, the -25 dBm blocker
.param iwant=20u ileak=1.45m

* supplies and bias
vdd vdd 0 {supply}
vcm vcm 0 0.5
vga vga 0 0.7
vgb vgb 0 0.7

* lo phases, 25% pulses through 50 ohm
vlo0 lo0_src 0 pulse(0 {supply} 0 {edge} {edge} {per/4-edge} {per})
vlo90 lo90_src 0 pulse(0 {supply} {per/4} {edge} {edge} {per/4-edge} {per})
vlo180 lo180_src 0 pulse(0 {supply} {per/2} {edge} {edge} {per/4-edge} {per})
vlo270 lo270_src 0 pulse(0 {supply} {3*per/4} {edge} {edge} {per/4-edge} {per})
rlo0 lo0_src lo0 50
rlo90 lo90_src lo90 50
rlo180 lo180_src lo180 50
rlo270 lo270_src lo270 50

xbuf0 lo0 lo_i_p vdd 0 lo_buffer
xbuf180 lo180 lo_i_n vdd 0 lo_buffer
xbuf270 lo270 lo_q_p vdd 0 lo_buffer
xbuf90 lo90 lo_q_n vdd 0 lo_buffer

* lna stand-in, norton current with 400 ohm tank loss and coupling cap
iwant_p 0 lna_p sin(0 {iwant} {fwant})
iwant_n lna_n 0 sin(0 {iwant} {fwant})
ileak_p 0 lna_p sin(0 {ileak} {fleak})
ileak_n lna_n 0 sin(0 {ileak} {fleak})
rtank_p lna_p 0 400
rtank_n lna_n 0 400
ccouple_p lna_p rfp_sense 20p
ccouple_n lna_n rfn_sense 20p
vrf_p rfp_sense rfp 0
vrf_n rfn_sense rfn 0

* quads
xqi rfp rfn lo_i_p lo_i_n vga vga vga vga vgb vgb bb_ip bb_in 0 efp_quad
xqq rfp rfn lo_q_p lo_q_n vga vga vga vga vgb vgb bb_qp bb_qn 0 efp_quad

* tia virtual grounds
vbb_ip bb_ip vcm 0
vbb_in bb_in vcm 0
vbb_qp bb_qp vcm 0
vbb_qn bb_qn vcm 0

.save i(vbb_ip) i(vbb_in) i(vbb_qp) i(vbb_qn) i(vrf_p) i(vrf_n)
.save v(rfp) v(rfn)

.control
set num_threads=1
tran 5p 1.3u 0.3u 10p

* settled 1 us window on a uniform grid
linearize
let omega_want = 2*pi*958e6 + 2*pi*2e6
let omega_leak = 2*pi*958e6 - 2*pi*45e6
let omega_2 = 2*pi*2e6
let omega_45 = 2*pi*45e6
let tw = time - 0.3u

* tone phasors from half-differential currents, an ideal 25% mixer gives -6.9 dB
let irf = (i(vrf_p) - i(vrf_n))/2
let ibi = (i(vbb_ip) - i(vbb_in))/2
let ibq = (i(vbb_qp) - i(vbb_qn))/2
let rf_want = 2*mean(irf*cos(omega_want*tw)) - 2*j(mean(irf*sin(omega_want*tw)))
let rf_leak = 2*mean(irf*cos(omega_leak*tw)) - 2*j(mean(irf*sin(omega_leak*tw)))
let i_2 = 2*mean(ibi*cos(omega_2*tw)) - 2*j(mean(ibi*sin(omega_2*tw)))
let i_45 = 2*mean(ibi*cos(omega_45*tw)) - 2*j(mean(ibi*sin(omega_45*tw)))
let q_2 = 2*mean(ibq*cos(omega_2*tw)) - 2*j(mean(ibq*sin(omega_2*tw)))
let q_45 = 2*mean(ibq*cos(omega_45*tw)) - 2*j(mean(ibq*sin(omega_45*tw)))

let conversion_i_db = 20*log10(abs(i_2)/abs(rf_want))
let conversion_q_db = 20*log10(abs(q_2)/abs(rf_want))
let rejection_i_db = conversion_i_db - 20*log10(abs(i_45)/abs(rf_leak))
let rejection_q_db = conversion_q_db - 20*log10(abs(q_45)/abs(rf_leak))
let q_phase_deg = 180/pi*ph(q_2/i_2)
let ratio_sq = 10^(rejection_i_db/10)
let pole_mhz = sqrt((45^2 - 2^2*ratio_sq)/(ratio_sq - 1))
print abs(rf_want) abs(rf_leak) abs(i_2) abs(q_2) abs(i_45) abs(q_45)
print conversion_i_db conversion_q_db rejection_i_db rejection_q_db q_phase_deg

* single pole that gives the same rejection
print pole_mhz

* rf node swing
let vrf = (v(rfp) - v(rfn))/2
let vrf_ac = vrf - mean(vrf)
let vrf_cm = (v(rfp) + v(rfn))/2
let vrf_cm_ac = vrf_cm - mean(vrf_cm)
let vrf_leak = 2*mean(vrf*cos(omega_leak*tw)) - 2*j(mean(vrf*sin(omega_leak*tw)))
let rf_scale = 1.25m/abs(rf_leak)
* the peak holds the short spikes where one phase hands over to the next
let rf_peak_mv = 1e3*vecmax(abs(vrf_ac))*rf_scale
let rf_leak_mv = 1e3*abs(vrf_leak)*rf_scale
let rf_cm_peak_mv = 1e3*vecmax(abs(vrf_cm_ac))
print rf_peak_mv rf_leak_mv rf_cm_peak_mv

rusage time totaltime
.endc

.end
