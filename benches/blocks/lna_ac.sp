lna input match and gain
.include ../../build/kit/tt.spice
.include ../../build/xschem/lna.spice
.include ../../spice/coils.spice
.temp 27
.param supply=1.8 lgate=22.6n ldegen=2n ltank=21.5n

* supply and bias
vdd vdd 0 {supply}
vss vss 0 0
iib vdd ib 100u

* differential port, 2 x 50 ohm at 0 V DC
vsrcp src_p 0 dc 0 ac 0.5
vsrcn src_n 0 dc 0 ac 0.5 180
rsrcp src_p rf_p 50
rsrcn src_n rf_n 50

* gate coils and dc blocks
xlgp rf_p lgp coil_gate l={lgate}
xlgn rf_n lgn coil_gate l={lgate}
xcdcp lgp gp sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
xcdcn lgn gn sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1

* degeneration coils
xlsp sp vss coil_degen l={ldegen}
xlsn sn vss coil_degen l={ldegen}

* tank coils, sensed for the current per side
vtankp vdd tp 0
vtankn vdd tn 0
xltp tp dp coil_tank l={ltank}
xltn tn dn coil_tank l={ltank}

xlna gp gn sp sn dp dn ib vdd vss lna

* coupling to the mixer rf nodes
xccp dp ccp sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
xccn dn ccn sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
vrfp ccp rfp 0
vrfn ccn rfn 0

* mixer rf input stand-in, set-a switches holding the rf nodes at 0.5 V
vmix mix 0 0.5
rmixp rfp mix 100
rmixn rfn mix 100
cmixp rfp 0 1p
cmixn rfn 0 1p

.control
set num_threads=1
save v(gp) v(gn) v(sp) v(dp) v(dn) v(ib) v(xlna.vcas) v(xlna.cp) v(xlna.mirror) i(vtankp) i(vtankn) i(vdd)
op
print i(vtankp) i(vtankn) i(vdd) v(dp) v(dn) v(gp) v(gn) v(sp) v(ib) v(xlna.vcas) v(xlna.cp) v(xlna.mirror)

* settled bias, sources at rest
tran 1n 1u
meas tran idd_p_tran avg i(vtankp) from=0.9u to=1u
meas tran idd_n_tran avg i(vtankn) from=0.9u to=1u
meas tran vgp_tran avg v(gp) from=0.9u to=1u

save v(src_p) v(src_n) v(rf_p) v(rf_n) i(vrfp) i(vrfn)
ac lin 301 800meg 1100meg
let ip = (v(src_p) - v(rf_p)) / 50
let in = (v(src_n) - v(rf_n)) / 50
let zin_p = v(rf_p) / ip
let zin_n = v(rf_n) / in
let zin_diff = (v(rf_p) - v(rf_n)) / ip
let s11 = (zin_diff - 100) / (zin_diff + 100)
let s11_db = db(s11)
let gm_p = i(vrfp) / v(rf_p)
let gm_n = i(vrfn) / v(rf_n)
let idx = vector(3)
let idx[0] = 125
let idx[1] = 142
let idx[2] = 160
let k = 0
while k < 3
  let n = idx[k]
  let f_mhz = real(frequency[n]) / 1e6
  let re_zin_p = real(zin_p[n])
  let im_zin_p = imag(zin_p[n])
  let re_zin_n = real(zin_n[n])
  let im_zin_n = imag(zin_n[n])
  let s11_db_at = real(s11_db[n])
  print f_mhz re_zin_p im_zin_p re_zin_n im_zin_n s11_db_at
  let k = k + 1
end
let gm_p_942_ms = abs(gm_p[142]) * 1000
let gm_n_942_ms = abs(gm_n[142]) * 1000
print gm_p_942_ms gm_n_942_ms
meas ac s11_db_max max s11_db from=925meg to=960meg
.endc
.end
