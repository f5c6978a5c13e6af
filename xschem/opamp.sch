v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -360 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -600 -320 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -600 -280 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -600 -240 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -700 -280 0 0 {name=p9 lab=sense_p}
C {devices/ipin.sym} -700 -240 0 0 {name=p10 lab=sense_n}
C {devices/ipin.sym} -600 -200 0 0 {name=p5 lab=vcm}
C {devices/iopin.sym} -600 -160 0 0 {name=p6 lab=ib}
C {devices/iopin.sym} -600 -120 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -600 -80 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNB0
L=1
W=4
nf=2
mult=1
ad=0.58
as=1.16
pd=4.58
ps=9.16
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {20 ua diode, 10 ua units} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNB1
L=1
W=4
nf=2
mult=1
ad=0.58
as=1.16
pd=4.58
ps=9.16
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {copies 20 ua} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPB0
L=0.5
W=12
nf=2
mult=1
ad=1.74
as=3.48
pd=12.58
ps=25.16
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 30 0 1 {name=l9 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {pfet unit 10 ua} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MTAIL
L=0.5
W=120
nf=20
mult=1
ad=17.4
as=19.14
pd=125.8
ps=138.4
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 330 0 1 {name=l13 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} -20 300 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 270 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 300 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {200 ua, low vdsat} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=MINP
L=1
W=120
nf=12
mult=1
ad=17.4
as=20.3
pd=123.48
ps=144.06
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 330 0 1 {name=l17 sig_type=std_logic lab=first_p}
C {devices/lab_pin.sym} 280 300 0 0 {name=l18 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 320 270 0 1 {name=l19 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 320 300 0 1 {name=l20 sig_type=std_logic lab=cs}
T {lvt, l=1 for gain, moderate inversion} 360 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=MINN
L=1
W=120
nf=12
mult=1
ad=17.4
as=20.3
pd=123.48
ps=144.06
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 330 0 1 {name=l21 sig_type=std_logic lab=first_n}
C {devices/lab_pin.sym} 580 300 0 0 {name=l22 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 620 270 0 1 {name=l23 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 620 300 0 1 {name=l24 sig_type=std_logic lab=cs}
T {lvt, l=1 for gain, moderate inversion} 660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MLP
L=1
W=23
nf=11
mult=1
ad=3.48
as=3.48
pd=27.48
ps=27.48
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 570 0 1 {name=l25 sig_type=std_logic lab=first_p}
C {devices/lab_pin.sym} 280 600 0 0 {name=l26 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 320 630 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 600 0 1 {name=l28 sig_type=std_logic lab=vss}
T {110 ua, cmfb controlled} 360 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MLN
L=1
W=23
nf=11
mult=1
ad=3.48
as=3.48
pd=27.48
ps=27.48
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 570 0 1 {name=l29 sig_type=std_logic lab=first_n}
C {devices/lab_pin.sym} 580 600 0 0 {name=l30 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 620 630 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 600 0 1 {name=l32 sig_type=std_logic lab=vss}
T {110 ua, cmfb controlled} 660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MBLP
L=0.5
W=6
nf=1
mult=1
ad=1.74
as=1.74
pd=12.58
ps=12.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 330 0 1 {name=l33 sig_type=std_logic lab=first_p}
C {devices/lab_pin.sym} 880 300 0 0 {name=l34 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 920 270 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 300 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {10 ua, breaks high latch} 960 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MBLN
L=0.5
W=6
nf=1
mult=1
ad=1.74
as=1.74
pd=12.58
ps=12.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l37 sig_type=std_logic lab=first_n}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {10 ua, breaks high latch} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MCTAIL
L=0.5
W=24
nf=4
mult=1
ad=3.48
as=5.22
pd=25.16
ps=37.74
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 930 0 1 {name=l41 sig_type=std_logic lab=cs_cm}
C {devices/lab_pin.sym} -20 900 0 0 {name=l42 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 870 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 900 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {40 ua} 60 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 900 0 0 {name=MCSP
L=2
W=3
nf=1
mult=1
ad=0.87
as=0.87
pd=6.58
ps=6.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 930 0 1 {name=l45 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 280 900 0 0 {name=l46 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} 320 870 0 1 {name=l47 sig_type=std_logic lab=cs_cm}
C {devices/lab_pin.sym} 320 900 0 1 {name=l48 sig_type=std_logic lab=cs_cm}
T {senses output cm, l=2 for offset, w set by cm margin} 360 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 900 0 0 {name=MCSN
L=2
W=3
nf=1
mult=1
ad=0.87
as=0.87
pd=6.58
ps=6.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 930 0 1 {name=l49 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 580 900 0 0 {name=l50 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 620 870 0 1 {name=l51 sig_type=std_logic lab=cs_cm}
C {devices/lab_pin.sym} 620 900 0 1 {name=l52 sig_type=std_logic lab=cs_cm}
T {senses output cm, l=2 for offset, w set by cm margin} 660 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 900 0 0 {name=MCRP
L=2
W=3
nf=1
mult=1
ad=0.87
as=0.87
pd=6.58
ps=6.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 930 0 1 {name=l53 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 880 900 0 0 {name=l54 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 920 870 0 1 {name=l55 sig_type=std_logic lab=cs_cm}
C {devices/lab_pin.sym} 920 900 0 1 {name=l56 sig_type=std_logic lab=cs_cm}
T {matches sense side} 960 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 900 0 0 {name=MCRN
L=2
W=3
nf=1
mult=1
ad=0.87
as=0.87
pd=6.58
ps=6.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l57 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l58 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l59 sig_type=std_logic lab=cs_cm}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l60 sig_type=std_logic lab=cs_cm}
T {matches sense side} 1260 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MCD
L=1
W=4
nf=2
mult=1
ad=0.58
as=1.16
pd=4.58
ps=9.16
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l61 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l62 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l64 sig_type=std_logic lab=vss}
T {mirrors into loads} 360 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MCR
L=1
W=4
nf=2
mult=1
ad=0.58
as=1.16
pd=4.58
ps=9.16
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l65 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l66 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l68 sig_type=std_logic lab=vss}
T {balances the reference side} 660 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MOP
L=0.5
W=240
nf=48
mult=1
ad=34.8
as=36.25
pd=253.92
ps=264.5
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l69 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l70 sig_type=std_logic lab=first_p}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l72 sig_type=std_logic lab=vss}
T {550 ua, wide for gm and low vgs} 60 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=MON
L=0.5
W=240
nf=48
mult=1
ad=34.8
as=36.25
pd=253.92
ps=264.5
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l73 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l74 sig_type=std_logic lab=first_n}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l76 sig_type=std_logic lab=vss}
T {550 ua, wide for gm and low vgs} 360 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=MOLP
L=0.5
W=330
nf=55
mult=1
ad=48.72
as=48.72
pd=352.2
ps=352.2
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l77 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l78 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 1500 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {550 ua source} 660 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1500 0 0 {name=MOLN
L=0.5
W=330
nf=55
mult=1
ad=48.72
as=48.72
pd=352.2
ps=352.2
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1530 0 1 {name=l81 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l82 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 920 1470 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 1500 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {550 ua source} 960 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1800 0 0 {name=RZP
L=6
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1770 0 1 {name=l85 sig_type=std_logic lab=first_p}
C {devices/lab_pin.sym} 0 1830 0 1 {name=l86 sig_type=std_logic lab=zero_p}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l87 sig_type=std_logic lab=vss}
T {about 500 ohm, zero near second pole} 60 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 1800 0 0 {name=RZN
L=6
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 1770 0 1 {name=l88 sig_type=std_logic lab=first_n}
C {devices/lab_pin.sym} 300 1830 0 1 {name=l89 sig_type=std_logic lab=zero_n}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l90 sig_type=std_logic lab=vss}
T {about 500 ohm, zero near second pole} 360 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1800 0 0 {name=CCP
model=cap_mim_m3_1
W=23
L=23
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 600 1770 0 1 {name=l91 sig_type=std_logic lab=zero_p}
C {devices/lab_pin.sym} 600 1830 0 1 {name=l92 sig_type=std_logic lab=outp}
T {1.1 pf, 100 mhz loop crossover} 660 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1800 0 0 {name=CCN
model=cap_mim_m3_1
W=23
L=23
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 900 1770 0 1 {name=l93 sig_type=std_logic lab=zero_n}
C {devices/lab_pin.sym} 900 1830 0 1 {name=l94 sig_type=std_logic lab=outn}
T {1.1 pf, 100 mhz loop crossover} 960 1780 0 0 0.2 0.2 {}
C {devices/capa.sym} -400 2200 0 0 {name=CW_outp
m=1
value=30f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} -400 2170 0 0 {name=lcw_outpa sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -400 2230 0 0 {name=lcw_outpb sig_type=std_logic lab=vss}
T {estimated wire load, route to rf and cf} -380 2190 0 0 0.2 0.2 {}
C {devices/capa.sym} -200 2200 0 0 {name=CW_outn
m=1
value=30f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} -200 2170 0 0 {name=lcw_outna sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -200 2230 0 0 {name=lcw_outnb sig_type=std_logic lab=vss}
T {estimated wire load, route to rf and cf} -180 2190 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2200 0 0 {name=CW_first_p
m=1
value=10f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 0 2170 0 0 {name=lcw_first_pa sig_type=std_logic lab=first_p}
C {devices/lab_pin.sym} 0 2230 0 0 {name=lcw_first_pb sig_type=std_logic lab=vss}
T {estimated wire load, miller node} 20 2190 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 2200 0 0 {name=CW_first_n
m=1
value=10f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 200 2170 0 0 {name=lcw_first_na sig_type=std_logic lab=first_n}
C {devices/lab_pin.sym} 200 2230 0 0 {name=lcw_first_nb sig_type=std_logic lab=vss}
T {estimated wire load, miller node} 220 2190 0 0 0.2 0.2 {}
