* tia: opamp with rf parallel cf on each side and tian probes at the loop break
.param tian_vp=0 tian_vn=0 tian_ip=0 tian_in=0

.subckt tia inp inn outp outn vcm ib vdd vss
xamp inp inn ampp ampn outp outn vcm ib vdd vss opamp

* loop break, zero at dc and in every run that leaves the params at 0; the cmfb senses
* behind the break, so the in-phase probes open the cmfb loop and the rf loop together
vtianp ampp outp dc 0 ac {tian_vp}
itianp vss outp dc 0 ac {tian_ip}
vtiann ampn outn dc 0 ac {tian_vn}
itiann vss outn dc 0 ac {tian_in}

* feedback
xrfp inn outp vss sky130_fd_pr__res_high_po_1p41 l=16.3 mult=1
xrfn inp outn vss sky130_fd_pr__res_high_po_1p41 l=16.3 mult=1
xcfp inn outp sky130_fd_pr__cap_mim_m3_1 w=73 l=73 mult=1
xcfn inp outn sky130_fd_pr__cap_mim_m3_1 w=73 l=73 mult=1
.ends tia
