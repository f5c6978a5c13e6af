* header as signoff writes it for a command bench
.option seed=1
.temp 27
.param vdd=1.8
.param f_lo=958000000.0
