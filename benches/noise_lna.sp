devrix noise, lna with coils and tank into the quads' rf input, set a of quad i held on one phase

.include spice/coils.spice
.include spice/devrix.spice
.include benches/levels.spice

.csparam lo_frequency={lo_frequency}
.csparam wanted={lo_frequency+wanted_offset}
.csparam wanted_offset={wanted_offset}

vdd vdd 0 {vdd}
ilna vdd ib 100u
von on 0 {gate_on}
voff off 0 {gate_off}
vcm vcm 0 {common}
vsrc src_p 0 dc 0 ac 1
esrc src_n 0 src_p 0 -1
rsrc_p src_p rf_p {source_resistance}
rsrc_n src_n rf_n {source_resistance}
xfront rf_p rf_n dp dn ib vdd 0 lna_input
xload dp dn rfp rfn vdd lna_load
xquad_i rfp rfn 0 0 on off on off off off bb_ip bb_in 0 efp_quad
xquad_q rfp rfn 0 0 off off off off off off bb_qp bb_qn 0 efp_quad
rdc_p rfp vcm 10k
rdc_n rfn vcm 10k
vbb_ip bb_ip vcm 0
vbb_in bb_in vcm 0
vbb_qp bb_qp vcm 0
vbb_qn bb_qn vcm 0

.control
set num_threads=1

* output noise at the wanted tone and at each odd lo harmonic that folds onto it; the second
* point only completes the sweep, 1 MHz on because $& prints six digits
foreach order 1 3 5 7
  let frequency = $order * lo_frequency + wanted_offset
  let next = frequency + 1e6
  noise v(rfp, rfn) vsrc lin 2 $&frequency $&next
end
let onoise_1 = noise1.onoise_spectrum[0]
let onoise_3 = noise3.onoise_spectrum[0]
let onoise_5 = noise5.onoise_spectrum[0]
let onoise_7 = noise7.onoise_spectrum[0]
print onoise_1 onoise_3 onoise_5 onoise_7

* gain to the rf nodes and port voltage at the wanted tone
op
ac lin 1 $&wanted $&wanted
let rf_gain = (v(rfp) - v(rfn)) / (v(rf_p) - v(rf_n))
let port = (v(rf_p) - v(rf_n)) / (v(src_p) - v(src_n))
print real(rf_gain) imag(rf_gain) real(port) imag(port)
.endc
.end
