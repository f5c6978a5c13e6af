devrix whole chain, wanted and transmit tones with s11 probes

.include spice/coils.spice
.include spice/tia.spice
.include spice/devrix.spice

.param f_lo=958e6
.param t_lo={1/f_lo}
.param f_wanted={f_lo+2e6}
.param f_tx={f_lo-45e6}
.param f_centre=942e6
.param f_edge={f_lo > 942e6 ? 925e6 : 960e6}
.param emf=4m
.param edge=40p
.param code_i=64
.param code_q=64

.include benches/chain_fixture.spice

* rf port, 2 x 50 ohm at 0 V dc, one source per tone and half
vwanted_p src_p t1_p sin(0 {emf/2} {f_wanted})
vtx_p t1_p t2_p sin(0 {emf/2} {f_tx})
vcentre_p t2_p t3_p sin(0 {emf/2} {f_centre})
vedge_p t3_p 0 sin(0 {emf/2} {f_edge})
vwanted_n src_n t1_n sin(0 {-emf/2} {f_wanted})
vtx_n t1_n t2_n sin(0 {-emf/2} {f_tx})
vcentre_n t2_n t3_n sin(0 {-emf/2} {f_centre})
vedge_n t3_n 0 sin(0 {-emf/2} {f_edge})
rsrc_p src_p rf_p 50
rsrc_n src_n rf_n 50

.save v(flo) v(rf_p) v(rf_n) v(src_p) v(src_n) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(vdd) i(vdd)
.save @l.xdut.xfront.xls_p.l1[i] @l.xdut.xfront.xls_n.l1[i]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10p 1u 0.49u 20p
wrdata whole.dat v(flo) v(rf_p) v(rf_n) v(src_p) v(src_n) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(vdd) i(vdd)

* lna current per side, through its degeneration coil
meas tran lna_p avg @l.xdut.xfront.xls_p.l1[i] from=0.5u to=1u
meas tran lna_n avg @l.xdut.xfront.xls_n.l1[i] from=0.5u to=1u
let lna_current_ma = 1000 * lna_p
echo "lna_current_ma = $&lna_current_ma"
let lna_current_ma = 1000 * lna_n
echo "lna_current_ma = $&lna_current_ma"
.endc
.end
