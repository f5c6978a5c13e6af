devrix tia start-up with its quad path and the lo stopped: bias early, bias late, and from the latch

.include spice/tia.spice
.include benches/levels.spice

.param ramp=1u

* supplies: ramped, and already up for the latched start
vramp vramp 0 pwl(0 0 {ramp} {vdd})
vup vup 0 {vdd}

* bias early (present at the start of the ramp) and late (1 us after vdd is up)
vcm vcm_src 0 {common}
rcm vcm_src vcm 10
vg vg_src 0 {bias_a}
rg vg_src vg 10
vlate_cm late_cm_src 0 pwl(0 0 {ramp+1u} 0 {ramp+1u+10n} {common})
rlate_cm late_cm_src vcm_late 10
vlate_g late_g_src 0 pwl(0 0 {ramp+1u} 0 {ramp+1u+10n} {bias_a})
rlate_g late_g_src vg_late 10
ib_stop vramp ib_stop 20u
ib_late vramp ib_late pwl(0 0 {ramp+1u} 0 {ramp+1u+10n} 20u)
ib_latch vup ib_latch 20u

* lo held low through 50 ohm
rstop stop 0 50

* lo stopped, bias early
xbuf_stop_p stop stop_gp vramp 0 lo_buffer
xbuf_stop_n stop stop_gn vramp 0 lo_buffer
xquad_stop rf_stop_p rf_stop_n stop_gp stop_gn vg vg vg vg vg vg in_stop_p in_stop_n 0 efp_quad
xtia_stop in_stop_p in_stop_n out_stop_p out_stop_n vcm ib_stop vramp 0 tia

* lo stopped, bias late
xbuf_late_p stop late_gp vramp 0 lo_buffer
xbuf_late_n stop late_gn vramp 0 lo_buffer
xquad_late rf_late_p rf_late_n late_gp late_gn vg_late vg_late vg_late vg_late vg_late vg_late
+ in_late_p in_late_n 0 efp_quad
xtia_late in_late_p in_late_n out_late_p out_late_n vcm_late ib_late vramp 0 tia

* lo stopped, from the latched state
xbuf_latch_p stop latch_gp vup 0 lo_buffer
xbuf_latch_n stop latch_gn vup 0 lo_buffer
xquad_latch rf_latch_p rf_latch_n latch_gp latch_gn vg vg vg vg vg vg in_latch_p in_latch_n 0 efp_quad
xtia_latch in_latch_p in_latch_n out_latch_p out_latch_n vcm ib_latch vup 0 tia
.ic v(in_latch_p)={vdd} v(in_latch_n)={vdd} v(out_latch_p)={vdd} v(out_latch_n)={vdd}

* rf nodes through the tank coupling, and the next stage
rrf_stop_p rf_stop_p 0 100k
rrf_stop_n rf_stop_n 0 100k
rrf_late_p rf_late_p 0 100k
rrf_late_n rf_late_n 0 100k
rrf_latch_p rf_latch_p 0 100k
rrf_latch_n rf_latch_n 0 100k
cl_stop_p out_stop_p 0 2p
cl_stop_n out_stop_n 0 2p
rl_stop out_stop_p out_stop_n 20k
cl_late_p out_late_p 0 2p
cl_late_n out_late_n 0 2p
rl_late out_late_p out_late_n 20k
cl_latch_p out_latch_p 0 2p
cl_latch_n out_latch_n 0 2p
rl_latch out_latch_p out_latch_n 20k

.save v(out_stop_p) v(out_stop_n) v(out_late_p) v(out_late_n)
.save v(out_latch_p) v(out_latch_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1n 6u 0 uic
wrdata startup.dat v(out_stop_p) v(out_stop_n) v(out_late_p) v(out_late_n) v(out_latch_p) v(out_latch_n)
.endc
.end
