devrix tia transimpedance, fed through one quad path held on
.include ../../build/kit/tt.spice
.include ../../build/xschem/opamp.spice
.include ../../build/merged/efp_quad.spice
.include ../../spice/tia.spice
.temp 27
.param supply=1.8

.param on_gate={0.5+1.3}
.param off_gate={0.5-0.2}

* supplies and references
vdd vdd 0 {supply}
vcm vcm_src 0 0.5
rcm vcm_src vcm 10
von on_src 0 {on_gate}
ron on_src on 10
voff off_src 0 {off_gate}
roff off_src off 10
ib vdd ib 20u

* rf nodes held at the common mode, as the tank coupling leaves them
rrf_p rf_p vcm 1k
rrf_n rf_n vcm 1k

* differential test current into the tia inputs
iin in_n in_p dc 0 ac 1

xquad rf_p rf_n 0 0 off off off off off on in_p in_n 0 efp_quad
xtia in_p in_n out_p out_n vcm ib vdd 0 tia

* next stage
cl_p out_p 0 2p
cl_n out_n 0 2p
rl out_p out_n 20k

.save v(out_p) v(out_n)

.control
set num_threads=1

* the cmfb loop must hold the outputs at vcm, or the ac run is not of the working state
op
let output_cm_error_mv = 1000 * abs(v(out_p) / 2 + v(out_n) / 2 - 0.5)
echo "output_cm_error_mv = $&output_cm_error_mv"

ac dec 40 1k 1g
let zt = v(out_p) - v(out_n)
let zt_db = db(zt)
meas ac zt_low_db find zt_db at=10k
meas ac zt_2mhz_db find zt_db at=2meg
meas ac zt_45mhz_db find zt_db at=45meg
let corner_db = zt_low_db - 3
meas ac pole_hz when zt_db=corner_db fall=1
let transimpedance_kohm = 10 ^ (zt_low_db / 20) / 1000
let pole_mhz = pole_hz / 1e6
let drop_45mhz_db = zt_2mhz_db - zt_45mhz_db
echo "transimpedance_kohm = $&transimpedance_kohm"
echo "pole_mhz = $&pole_mhz"
echo "drop_45mhz_db = $&drop_45mhz_db"
.endc
.end
