rc deck whose data file is written only on a branch that never runs

.param r_series=1k

vin in 0 dc 0 ac 1
xrc in out 0 rc_stage r={r_series}

.control
set num_threads=1
ac dec 10 1k 1meg
if 0
  wrdata silent.dat v(out)
end
.endc
.end
