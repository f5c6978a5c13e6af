devrix noise, tia fed through one quad path with set b held on

.include spice/tia.spice
.include benches/levels.spice

.csparam wanted_offset={wanted_offset}
.csparam next_offset={wanted_offset+1e3}

vdd vdd 0 {vdd}
vcm vcm 0 {common}
von on 0 {gate_on}
voff off 0 {gate_off}
ib vdd ib 20u
rrf_p rf_p vcm 1k
rrf_n rf_n vcm 1k
xquad rf_p rf_n 0 0 off off off off off on in_p in_n 0 efp_quad
iin in_n in_p dc 0 ac 1
xtia in_p in_n out_p out_n vcm ib vdd 0 tia
cl_p out_p 0 2p
cl_n out_n 0 2p
rl out_p out_n 20k

.control
set num_threads=1
noise v(out_p, out_n) iin lin 2 $&wanted_offset $&next_offset
setplot noise1
let tia_onoise = onoise_spectrum[0]
print tia_onoise

* input pair source settled from a start at zero, against the operating point
tran 10n 10u uic
meas tran pair_source_v find v(xtia.xamp.cs) at=10u
set pair_source = "$&pair_source_v"
op
let settled_error_mv = 1000 * abs(v(xtia.xamp.cs) - $pair_source)
print settled_error_mv
.endc
.end
