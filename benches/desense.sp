devrix desense, wanted tone alone and then with a -25 dBm cw blocker at 45 MHz below the lo

.include spice/coils.spice
.include spice/tia.spice
.include spice/devrix.spice
.include benches/levels.spice

* solver
.option klu

.param f_lo={lo_frequency}
.param t_lo={1/f_lo}
.param f_wanted={f_lo+2e6}
.param f_tx={f_lo-45e6}
.param emf_blocker=50.3m
.param t_blocker=0.75u
.param emf=4m
.param edge=40p
.param code_i={reset_code}
.param code_q={reset_code}

.include benches/chain_fixture.spice
.include benches/lo_drive.spice
.include benches/chain_preset.spice

* rf port, 2 x 50 ohm at 0 V dc; the blocker emf of 50.3 mV gives -25 dBm available
vwanted_p src_p t1_p sin(0 {emf/2} {f_wanted})
vblocker_p t1_p 0 sin(0 {emf_blocker/2} {f_tx} {t_blocker})
vwanted_n src_n t1_n sin(0 {-emf/2} {f_wanted})
vblocker_n t1_n 0 sin(0 {-emf_blocker/2} {f_tx} {t_blocker})
vton ton 0 {t_blocker*1e6}
rsrc_p src_p rf_p {source_resistance}
rsrc_n src_n rf_n {source_resistance}

.save v(flo) v(ton) v(rf_p) v(rf_n) v(src_p) v(src_n) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* quiet window 0.25 to 0.75 us, blocker from 0.75 us, blocked window 1.25 to 1.75 us
tran 10p 1.75u 0.24u 20p
wrdata desense.dat v(flo) v(ton) v(rf_p) v(rf_n) v(src_p) v(src_n) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
.endc
.end
