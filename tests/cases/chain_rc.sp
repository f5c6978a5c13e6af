rc low-pass, corner frequency and a data file

.include tests/cases/chain_load.spice

.param f_lo=927e6
.param r_series=1k c_load=1n

vin in 0 dc 0 ac 1
xrc in out 0 rc_stage r={r_series} c={c_load}
vlo lo 0 {f_lo/1e9}
rlo lo 0 1k
vsupply supply 0 {vdd}
rsupply supply 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let lo_ghz = v(lo)
let supply_v = v(supply)
print lo_ghz supply_v
ac dec 200 1k 100meg
meas ac corner when vdb(out)=-3.0103
wrdata rc.dat vdb(out)
.endc
.end
