v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=gp}
C {devices/ipin.sym} -600 -360 0 0 {name=p2 lab=gn}
C {devices/iopin.sym} -600 -320 0 0 {name=p3 lab=sp}
C {devices/iopin.sym} -600 -280 0 0 {name=p4 lab=sn}
C {devices/opin.sym} -600 -240 0 0 {name=p5 lab=dp}
C {devices/opin.sym} -600 -200 0 0 {name=p6 lab=dn}
C {devices/ipin.sym} -600 -160 0 0 {name=p7 lab=ib}
C {devices/iopin.sym} -600 -120 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -600 -80 0 0 {name=p9 lab=vss}
T {input pair} -300 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=M1
L=0.15
W=225
nf=60
mult=1
ad=32.62
as=33.71
pd=242.4
ps=250.5
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l1 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} -220 0 0 0 {name=l2 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} -180 30 0 1 {name=l3 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} -180 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {3 ma at 13 ua/um, w in the same model bin as m5} -140 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2
L=0.15
W=225
nf=60
mult=1
ad=32.62
as=33.71
pd=242.4
ps=250.5
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {matches m1} 360 -20 0 0 0.2 0.2 {}
T {cascodes} -300 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -200 0 0 {name=M3
L=0.15
W=225
nf=60
mult=1
ad=32.62
as=33.71
pd=242.4
ps=250.5
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -230 0 1 {name=l9 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l10 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -180 -170 0 1 {name=l11 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} -180 -200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {same fingers as m1} -140 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=M4
L=0.15
W=225
nf=60
mult=1
ad=32.62
as=33.71
pd=242.4
ps=250.5
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l13 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l14 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l15 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {matches m3} 360 -220 0 0 0.2 0.2 {}
T {gate bias} 800 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=M6
L=0.15
W=7.5
nf=2
mult=1
ad=1.087
as=2.175
pd=8.08
ps=16.16
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l17 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l18 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l19 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {two m3 fingers, copies its vds} 960 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M5
L=0.15
W=7.5
nf=2
mult=1
ad=1.087
as=2.175
pd=8.08
ps=16.16
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l21 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 880 0 0 0 {name=l22 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 920 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {two m1 fingers, 1:30 mirror} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -200 0 0 {name=R1
L=8.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -230 0 1 {name=l25 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1300 -170 0 1 {name=l26 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l27 sig_type=std_logic lab=vss}
T {about 10k, keeps bias off the signal} 1360 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 -200 0 0 {name=R2
L=8.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -230 0 1 {name=l28 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1600 -170 0 1 {name=l29 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l30 sig_type=std_logic lab=vss}
T {matches r1} 1660 -220 0 0 0.2 0.2 {}
T {cascode gate bias} 1900 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -200 0 0 {name=R3
L=25
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 -230 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2000 -170 0 1 {name=l32 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l33 sig_type=std_logic lab=vss}
T {vcas near 0.69 vdd, 20 ua} 2060 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 0 0 0 {name=R4
L=56
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l34 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l36 sig_type=std_logic lab=vss}
T {same width as r3 for ratio} 2060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -100 0 0 {name=C11 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -130 0 1 {name=l37 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 2300 -70 0 1 {name=l38 sig_type=std_logic lab=vss}
T {holds cascode gates at ac ground} 2360 -120 0 0 0.2 0.2 {}
T {input and tank capacitors} -300 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 300 0 0 {name=C1 model=cap_mim_m3_1 W=23.3 L=23.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 270 0 1 {name=l39 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} -200 330 0 1 {name=l40 sig_type=std_logic lab=sp}
T {sets re(zin) and keeps lg under 30n} -140 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=C2 model=cap_mim_m3_1 W=23.3 L=23.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 1 {name=l41 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 300 330 0 1 {name=l42 sig_type=std_logic lab=sn}
T {matches c1} 360 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=C3 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 1 {name=l43 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 800 330 0 1 {name=l44 sig_type=std_logic lab=vss}
T {tank trim, the 1 pf load does most of it} 860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 300 0 0 {name=C4 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l45 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1300 330 0 1 {name=l46 sig_type=std_logic lab=vss}
T {matches c3} 1360 280 0 0 0.2 0.2 {}
T {routes to the coils} -300 480 0 0 0.3 0.3 {}
C {devices/capa.sym} -200 600 0 0 {name=C5
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} -200 570 0 1 {name=l47 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} -200 630 0 1 {name=l48 sig_type=std_logic lab=vss}
T {estimated wire load} -160 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 50 600 0 0 {name=C6
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 50 570 0 1 {name=l49 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 50 630 0 1 {name=l50 sig_type=std_logic lab=vss}
T {estimated wire load} 90 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 600 0 0 {name=C7
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 570 0 1 {name=l51 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 300 630 0 1 {name=l52 sig_type=std_logic lab=vss}
T {estimated wire load} 340 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 550 600 0 0 {name=C8
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 550 570 0 1 {name=l53 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 550 630 0 1 {name=l54 sig_type=std_logic lab=vss}
T {estimated wire load} 590 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 600 0 0 {name=C9
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 570 0 1 {name=l55 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 800 630 0 1 {name=l56 sig_type=std_logic lab=vss}
T {estimated wire load} 840 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 1050 600 0 0 {name=C10
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1050 570 0 1 {name=l57 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1050 630 0 1 {name=l58 sig_type=std_logic lab=vss}
T {estimated wire load} 1090 580 0 0 0.2 0.2 {}
