devrix desense, wanted tone alone and then with a -25 dBm cw blocker at 45 MHz below the lo

.include spice/coils.spice
.include spice/tia.spice
.include spice/devrix.spice

.param f_lo=958e6
.param t_lo={1/f_lo}
.param f_wanted={f_lo+2e6}
.param f_tx={f_lo-45e6}
.param emf_blocker=50.3m
.param t_blocker=1u
.param emf=4m
.param edge=40p
.param code_i=64
.param code_q=64

.include benches/chain_fixture.spice

* rf port, 2 x 50 ohm at 0 V dc; the blocker emf of 50.3 mV gives -25 dBm available
vwanted_p src_p t1_p sin(0 {emf/2} {f_wanted})
vblocker_p t1_p 0 sin(0 {emf_blocker/2} {f_tx} {t_blocker})
vwanted_n src_n t1_n sin(0 {-emf/2} {f_wanted})
vblocker_n t1_n 0 sin(0 {-emf_blocker/2} {f_tx} {t_blocker})
vton ton 0 {t_blocker*1e6}
rsrc_p src_p rf_p 50
rsrc_n src_n rf_n 50

.save v(flo) v(ton) v(rf_p) v(rf_n) v(src_p) v(src_n) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* quiet window 0.5 to 1 us, blocker from 1 us, blocked window 1.5 to 2 us
tran 10p 2u 0.49u 20p
wrdata desense.dat v(flo) v(ton) v(rf_p) v(rf_n) v(src_p) v(src_n) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
.endc
.end
