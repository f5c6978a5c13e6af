rc deck whose preset names a node that the netlist does not hold

.param r_series=1k

vin in 0 dc 0.5
xrc in out 0 rc_stage r={r_series}
.ic v(xrc.gone)=0.2

.control
set num_threads=1
tran 1n 10n
wrdata missing.dat v(out)
.endc
.end
