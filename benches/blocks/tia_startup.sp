tia start-up from a supply ramp and from the latched state
.include ../../build/kit/tt.spice
.include ../../build/xschem/opamp.spice
.include ../../spice/tia.spice
.temp 27
.param supply=1.8

* supplies, ramped and fixed, bias present from the start
vddr vddr 0 pwl 0 0 1u {supply}
vdd vdd 0 {supply}
vss vss 0 0
vcm vcm 0 0.5
iibro vddr ibro 20u
iibrn vddr ibrn 20u
iiblo vdd iblo 20u
iibln vdd ibln 20u

* ramp, set b off
cro1 rop vss 1p
cro2 ron vss 1p
xro rop ron routp routn vcm ibro vddr vss tia
clro1 routp vss 2p
clro2 routn vss 2p
rlro routp routn 20k

* ramp, set b on
rsrn1 rnp anrp 25
rsrn2 rnn anrn 25
rmrn1 anrp cmrp 45
rmrn2 anrn cmrn 45
cmrn1 cmrp vss 83p
cmrn2 cmrn vss 83p
xrn rnp rnn rnoutp rnoutn vcm ibrn vddr vss tia
clrn1 rnoutp vss 2p
clrn2 rnoutn vss 2p
rlrn rnoutp rnoutn 20k

* latched start, set b off
clo1 lop vss 1p
clo2 lon vss 1p
xlo lop lon loutp loutn vcm iblo vdd vss tia
cllo1 loutp vss 2p
cllo2 loutn vss 2p
rllo loutp loutn 20k

* latched start, set b on
rsln1 lnp anlp 25
rsln2 lnn anln 25
rmln1 anlp cmlp 45
rmln2 anln cmln 45
cmln1 cmlp vss 83p
cmln2 cmln vss 83p
xln lnp lnn lnoutp lnoutn vcm ibln vdd vss tia
clln1 lnoutp vss 2p
clln2 lnoutn vss 2p
rlln lnoutp lnoutn 20k

* inputs, outputs and the rm-cm nodes start near vdd
.ic v(lop)={supply-0.05} v(lon)={supply-0.05} v(loutp)={supply-0.05} v(loutn)={supply-0.05}
.ic v(lnp)={supply-0.05} v(lnn)={supply-0.05} v(lnoutp)={supply-0.05} v(lnoutn)={supply-0.05} v(anlp)={supply-0.05} v(anln)={supply-0.05} v(cmlp)={supply-0.05} v(cmln)={supply-0.05}

.control
set num_threads=1
save routp routn rnoutp rnoutn loutp loutn lnoutp lnoutn xlo.xamp.cs
tran 5n 10u uic
let err_ramp_off = abs((v(routp) + v(routn)) / 2 - 0.5)
let err_ramp_on = abs((v(rnoutp) + v(rnoutn)) / 2 - 0.5)
let err_latch_off = abs((v(loutp) + v(loutn)) / 2 - 0.5)
let err_latch_on = abs((v(lnoutp) + v(lnoutn)) / 2 - 0.5)
meas tran t_ramp_off when err_ramp_off=0.01 fall=last
meas tran t_ramp_on when err_ramp_on=0.01 fall=last
meas tran t_latch_off when err_latch_off=0.01 fall=last
meas tran t_latch_on when err_latch_on=0.01 fall=last
meas tran final_ramp_off_mv find err_ramp_off at=10u
meas tran final_latch_off_mv find err_latch_off at=10u
let settle_ramp_off_us = t_ramp_off * 1e6
let settle_ramp_on_us = t_ramp_on * 1e6
let settle_latch_off_us = t_latch_off * 1e6
let settle_latch_on_us = t_latch_on * 1e6
let final_error_mv = final_ramp_off_mv * 1000
print settle_ramp_off_us settle_ramp_on_us settle_latch_off_us settle_latch_on_us final_error_mv
.endc
.end
