efp_quad alone, 45 mhz attenuation against 2 mhz into a low-ohmic baseband load

.include benches/levels.spice

* solver
.option klu

.param f_lo={lo_frequency}
.param t_lo={1/f_lo}
.param f_wanted={f_lo+2e6}
.param f_tx={f_lo-45e6}
.param emf=20m
.param edge=40p

* supplies and bias
vcm vcm 0 {common}
vg vg_src 0 {bias_a}
rg vg_src vg 10
vgb vgb_src 0 {bias_b}
rgb vgb_src vgb 10
vflo flo 0 {f_lo/1e9}

* lo phases, 25% through 50 ohm
vlop lop_src 0 pulse(0 {vdd} 0 {edge} {edge} {t_lo/4-edge} {t_lo})
vlon lon_src 0 pulse(0 {vdd} {t_lo/2} {edge} {edge} {t_lo/4-edge} {t_lo})
rlop lop_src lop 50
rlon lon_src lon 50

* rf source, 2 x 50 ohm around vcm, the dc level of the rf nodes behind the lna's coupling capacitor
vwanted_p src_p tx_p sin(0 {emf/2} {f_wanted})
vtx_p tx_p vcm sin(0 {emf/2} {f_tx})
vwanted_n src_n tx_n sin(0 {-emf/2} {f_wanted})
vtx_n tx_n vcm sin(0 {-emf/2} {f_tx})
rsrc_p src_p rfp {source_resistance}
rsrc_n src_n rfn {source_resistance}

xdut rfp rfn lop lon vg vg vg vg vgb vgb bbp bbn 0 efp_quad

* baseband load, 10 ohm to vcm in place of the tia's virtual ground
vload_p bbp load_p 0
vload_n bbn load_n 0
rload_p load_p vcm 10
rload_n load_n vcm 10

.save v(flo) v(src_p) v(src_n) i(vload_p) i(vload_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10p 1.3u 0.29u 40p
wrdata quad_filter.dat v(flo) v(src_p) v(src_n) i(vload_p) i(vload_n)
rusage time
.endc
.end
