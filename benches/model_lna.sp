devrix lna with its coils and tank into a resistive load at the rf nodes, two loads for its norton pair

.include spice/coils.spice
.include spice/devrix.spice
.include benches/levels.spice

* condition of the run, which the trim bench sets apart from the header's corner
.param run_temp=27
.param run_supply=1.8
.param load_low=50
.param load_high=200
.csparam run_temp={run_temp}
.csparam run_supply={run_supply}
.csparam load_low={load_low}
.csparam load_high={load_high}
.csparam band_start={lo_frequency-45e6}
.csparam band_stop={lo_frequency+2e6}

vdd vdd 0 {vdd}
vsrc_p src_p 0 dc 0 ac 0.5
vsrc_n src_n 0 dc 0 ac -0.5
rsrc_p src_p rf_p {source_resistance}
rsrc_n src_n rf_n {source_resistance}
ilna vdd ib 100u
vcm cm 0 {common}
xfront rf_p rf_n dp dn ib vdd 0 lna_input
xload dp dn rfp rfn vdd lna_load
rload_p rfp cm {load_low}
rload_n rfn cm {load_low}
.save v(rfp) v(rfn) v(rf_p) v(rf_n)

.control
set num_threads=1
set wr_singlescale
alterparam vdd=$&run_supply
reset
option temp=$&run_temp
set wr_vecnames
unset appendwrite
let index = 0
while index < 2
  let resistance = load_low + index * (load_high - load_low)
  alter rload_p = $&resistance
  alter rload_n = $&resistance
  ac lin 48 $&band_start $&band_stop
  let load = resistance
  let out_re = real(v(rfp) - v(rfn))
  let out_im = imag(v(rfp) - v(rfn))
  let port_re = real(v(rf_p) - v(rf_n))
  let port_im = imag(v(rf_p) - v(rf_n))
  wrdata lna.dat load out_re out_im port_re port_im
  set appendwrite
  unset wr_vecnames
  destroy all
  let index = index + 1
end
.endc
.end
