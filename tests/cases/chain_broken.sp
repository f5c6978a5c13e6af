rc deck with a cell that no netlist holds

.param r_series=1k

vin in 0 dc 0 ac 1
xrc in out 0 no_such_stage r={r_series}

.control
set num_threads=1
ac dec 10 1k 1meg
print v(out)
.endc
.end
