* levels that the benches and the model share

* lo of the benches that run at one frequency
.param lo_frequency=958e6

* bias returns of the set-a gates (vg) and set-b gates (vgb), and the tia common mode (vcm)
.param bias_a=0.7
.param bias_b=0.7
.param common=0.5

* switch gates held on or off with the lo stopped
.param gate_on={common+1.3}
.param gate_off={common-0.2}

* set-b gate level of the match bench, which the model's set-b conductance refers to
.param gate_b=1.5

* a switch gate starts near its settled low level, vg less its share of the 25% pulse, because the
* coupling caps and bias resistors settle slowly against the fit windows
.param gate_start={bias_a-0.21*vdd}

* settled low level of a switch gate below its bias return, lo running, read from a 2 us run of
* the matched chain at tt at the lo0 edge
.param gate_a_drop={0.187*vdd}
.param gate_b_drop={0.193*vdd}

* baseband offset of the wanted tone
.param wanted_offset=2e6

* trim code after reset
.param reset_code=64

* antenna port source, each side of the 100 ohm differential port
.param source_resistance=50
