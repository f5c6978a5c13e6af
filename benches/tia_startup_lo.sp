devrix tia start-up in the chain slice, both quads and both tias on the shared rf nodes, lo running

.include spice/coils.spice
.include spice/tia.spice
.include spice/devrix.spice
.include benches/levels.spice

* solver
.option klu

.param f_lo={lo_frequency}
.param t_lo={1/f_lo}
.param edge=40p
.param ramp=1u

* supply ramp with bias present from the start
vramp supply 0 pwl(0 0 {ramp} {vdd})
vcm vcm_src 0 {common}
rcm vcm_src vcm 10
vg vg_src 0 {bias_a}
rg vg_src vg 10
ib supply ib 40u
vflo flo 0 {f_lo/1e9}

.include benches/lo_drive.spice
.include benches/chain_slice.spice

.save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(flo)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1n 2.75u 0 uic
wrdata startup.dat v(flo) v(out_ip) v(out_in) v(out_qp) v(out_qn)
.endc
.end
