rc deck with a transient far longer than its time-out

.param r_series=1k

vin in 0 sin(0 1 1meg)
xrc in out 0 rc_stage r={r_series}

.control
set num_threads=1
tran 1p 10m 0 1p
.endc
.end
