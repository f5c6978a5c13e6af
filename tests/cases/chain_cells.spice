* cell netlist: one rc section
.subckt rc_stage in out vss r=1k c=1n
r1 in out {r}
c1 out vss {c}
.ends rc_stage
