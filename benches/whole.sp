devrix whole chain, wanted and transmit tones with s11 probes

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
.param f_centre=942e6
.param f_edge={f_lo > 942e6 ? 925e6 : 960e6}
.param emf=4m
.param edge=40p
.param code_i={reset_code}
.param code_q={reset_code}

.include benches/chain_fixture.spice
.include benches/lo_drive.spice
.include benches/chain_preset.spice

* rf port, 2 x 50 ohm at 0 V dc, one source per tone and half
vwanted_p src_p t1_p sin(0 {emf/2} {f_wanted})
vtx_p t1_p t2_p sin(0 {emf/2} {f_tx})
vcentre_p t2_p t3_p sin(0 {emf/2} {f_centre})
vedge_p t3_p 0 sin(0 {emf/2} {f_edge})
vwanted_n src_n t1_n sin(0 {-emf/2} {f_wanted})
vtx_n t1_n t2_n sin(0 {-emf/2} {f_tx})
vcentre_n t2_n t3_n sin(0 {-emf/2} {f_centre})
vedge_n t3_n 0 sin(0 {-emf/2} {f_edge})
rsrc_p src_p rf_p {source_resistance}
rsrc_n src_n rf_n {source_resistance}

.save v(flo) v(rf_p) v(rf_n) v(src_p) v(src_n) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(vdd) i(vdd)
.save @l.xdut.xfront.xls_p.l1[i] @l.xdut.xfront.xls_n.l1[i]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10p 0.75u 0.24u 20p
wrdata whole.dat v(flo) v(rf_p) v(rf_n) v(src_p) v(src_n) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(vdd) i(vdd)

* lna current per side, through its degeneration coil
meas tran lna_p avg @l.xdut.xfront.xls_p.l1[i] from=0.25u to=0.75u
meas tran lna_n avg @l.xdut.xfront.xls_n.l1[i] from=0.25u to=0.75u
let lna_current_ma = 1000 * lna_p
echo "lna_current_ma = $&lna_current_ma"
let lna_current_ma = 1000 * lna_n
echo "lna_current_ma = $&lna_current_ma"
.endc
.end
