v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=rfp}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=rfn}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=lop}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=lon}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=bias_p_lop}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=bias_p_lon}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=bias_n_lop}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=bias_n_lon}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=bias_b_lop}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=bias_b_lon}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=bbp}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=bbn}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=vss}
T {path rfp to bbp} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MA_pp
L=0.15
W=84
nf=12
mult=1
ad=16.24
as=16.24
pd=116.64
ps=116.64
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=rfp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=anode_pp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=gate_a_pp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {set a, 15 ohm on} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 200 0 0 {name=CA_pp
model=cap_mim_m3_1
W=13.5
L=13.5
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} -160 170 0 1 {name=l5 sig_type=std_logic lab=gate_a_pp}
C {devices/lab_pin.sym} -160 230 0 1 {name=l6 sig_type=std_logic lab=lop}
T {gate swing 1.55 v of 1.8 v} -100 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -160 400 0 0 {name=RA_pp
L=80
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -160 370 0 1 {name=l7 sig_type=std_logic lab=gate_a_pp}
C {devices/lab_pin.sym} -160 430 0 1 {name=l8 sig_type=std_logic lab=bias_p_lop}
C {devices/lab_pin.sym} -180 400 0 0 {name=l9 sig_type=std_logic lab=vss}
T {bias, 35 ns with coupling cap} -100 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MB_pp
L=0.15
W=50.04
nf=12
mult=1
ad=9.67
as=9.67
pd=71.36
ps=71.36
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l10 sig_type=std_logic lab=anode_pp}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l11 sig_type=std_logic lab=bbp}
C {devices/lab_pin.sym} 980 0 0 0 {name=l12 sig_type=std_logic lab=gate_b_pp}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l13 sig_type=std_logic lab=vss}
T {set b, 25 ohm on} 1060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=CB_pp
model=cap_mim_m3_1
W=11.7
L=11.7
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 900 170 0 1 {name=l14 sig_type=std_logic lab=gate_b_pp}
C {devices/lab_pin.sym} 900 230 0 1 {name=l15 sig_type=std_logic lab=lon}
T {gate swing 1.55 v of 1.8 v} 960 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 400 0 0 {name=RB_pp
L=80
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 370 0 1 {name=l16 sig_type=std_logic lab=gate_b_pp}
C {devices/lab_pin.sym} 900 430 0 1 {name=l17 sig_type=std_logic lab=bias_b_lon}
C {devices/lab_pin.sym} 880 400 0 0 {name=l18 sig_type=std_logic lab=vss}
T {bias, 26 ns with coupling cap} 960 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 250 200 0 0 {name=RM_pp_1
L=1.9
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 250 170 0 1 {name=l19 sig_type=std_logic lab=anode_pp}
C {devices/lab_pin.sym} 250 230 0 1 {name=l20 sig_type=std_logic lab=cm_pp}
C {devices/lab_pin.sym} 230 200 0 0 {name=l21 sig_type=std_logic lab=vss}
T {one of four, rm 45 ohm} 310 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 390 200 0 0 {name=RM_pp_2
L=1.9
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 390 170 0 1 {name=l22 sig_type=std_logic lab=anode_pp}
C {devices/lab_pin.sym} 390 230 0 1 {name=l23 sig_type=std_logic lab=cm_pp}
C {devices/lab_pin.sym} 370 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {one of four, rm 45 ohm} 450 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 530 200 0 0 {name=RM_pp_3
L=1.9
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 530 170 0 1 {name=l25 sig_type=std_logic lab=anode_pp}
C {devices/lab_pin.sym} 530 230 0 1 {name=l26 sig_type=std_logic lab=cm_pp}
C {devices/lab_pin.sym} 510 200 0 0 {name=l27 sig_type=std_logic lab=vss}
T {one of four, rm 45 ohm} 590 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 670 200 0 0 {name=RM_pp_4
L=1.9
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 670 170 0 1 {name=l28 sig_type=std_logic lab=anode_pp}
C {devices/lab_pin.sym} 670 230 0 1 {name=l29 sig_type=std_logic lab=cm_pp}
C {devices/lab_pin.sym} 650 200 0 0 {name=l30 sig_type=std_logic lab=vss}
T {one of four, rm 45 ohm} 730 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 500 0 0 {name=CM1_pp
model=cap_mim_m3_1
W=29.4
L=29.4
MF=24
spiceprefix=X}
C {devices/lab_pin.sym} 300 470 0 1 {name=l31 sig_type=std_logic lab=cm_pp}
C {devices/lab_pin.sym} 300 530 0 1 {name=l32 sig_type=std_logic lab=vss}
T {cm, met3 to met4 half of stack} 360 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 620 500 0 0 {name=CM2_pp
model=cap_mim_m3_2
W=29.4
L=29.4
MF=24
spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 530 0 1 {name=l34 sig_type=std_logic lab=cm_pp}
T {cm, met4 to met5 half, 83 pf in all} 680 480 0 0 0.2 0.2 {}
T {path rfn to bbp} 0 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MA_np
L=0.15
W=84
nf=12
mult=1
ad=16.24
as=16.24
pd=116.64
ps=116.64
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l35 sig_type=std_logic lab=rfn}
C {devices/lab_pin.sym} 20 930 0 1 {name=l36 sig_type=std_logic lab=anode_np}
C {devices/lab_pin.sym} -20 900 0 0 {name=l37 sig_type=std_logic lab=gate_a_np}
C {devices/lab_pin.sym} 20 900 0 1 {name=l38 sig_type=std_logic lab=vss}
T {set a, 15 ohm on} 60 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 1100 0 0 {name=CA_np
model=cap_mim_m3_1
W=13.5
L=13.5
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} -160 1070 0 1 {name=l39 sig_type=std_logic lab=gate_a_np}
C {devices/lab_pin.sym} -160 1130 0 1 {name=l40 sig_type=std_logic lab=lon}
T {gate swing 1.55 v of 1.8 v} -100 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -160 1300 0 0 {name=RA_np
L=80
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -160 1270 0 1 {name=l41 sig_type=std_logic lab=gate_a_np}
C {devices/lab_pin.sym} -160 1330 0 1 {name=l42 sig_type=std_logic lab=bias_p_lon}
C {devices/lab_pin.sym} -180 1300 0 0 {name=l43 sig_type=std_logic lab=vss}
T {bias, 35 ns with coupling cap} -100 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=MB_np
L=0.15
W=50.04
nf=12
mult=1
ad=9.67
as=9.67
pd=71.36
ps=71.36
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l44 sig_type=std_logic lab=anode_np}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l45 sig_type=std_logic lab=bbp}
C {devices/lab_pin.sym} 980 900 0 0 {name=l46 sig_type=std_logic lab=gate_b_np}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l47 sig_type=std_logic lab=vss}
T {set b, 25 ohm on} 1060 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1100 0 0 {name=CB_np
model=cap_mim_m3_1
W=11.7
L=11.7
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 900 1070 0 1 {name=l48 sig_type=std_logic lab=gate_b_np}
C {devices/lab_pin.sym} 900 1130 0 1 {name=l49 sig_type=std_logic lab=lop}
T {gate swing 1.55 v of 1.8 v} 960 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 1300 0 0 {name=RB_np
L=80
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 1270 0 1 {name=l50 sig_type=std_logic lab=gate_b_np}
C {devices/lab_pin.sym} 900 1330 0 1 {name=l51 sig_type=std_logic lab=bias_b_lop}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l52 sig_type=std_logic lab=vss}
T {bias, 26 ns with coupling cap} 960 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 250 1100 0 0 {name=RM_np_1
L=1.9
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 250 1070 0 1 {name=l53 sig_type=std_logic lab=anode_np}
C {devices/lab_pin.sym} 250 1130 0 1 {name=l54 sig_type=std_logic lab=cm_np}
C {devices/lab_pin.sym} 230 1100 0 0 {name=l55 sig_type=std_logic lab=vss}
T {one of four, rm 45 ohm} 310 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 390 1100 0 0 {name=RM_np_2
L=1.9
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 390 1070 0 1 {name=l56 sig_type=std_logic lab=anode_np}
C {devices/lab_pin.sym} 390 1130 0 1 {name=l57 sig_type=std_logic lab=cm_np}
C {devices/lab_pin.sym} 370 1100 0 0 {name=l58 sig_type=std_logic lab=vss}
T {one of four, rm 45 ohm} 450 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 530 1100 0 0 {name=RM_np_3
L=1.9
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 530 1070 0 1 {name=l59 sig_type=std_logic lab=anode_np}
C {devices/lab_pin.sym} 530 1130 0 1 {name=l60 sig_type=std_logic lab=cm_np}
C {devices/lab_pin.sym} 510 1100 0 0 {name=l61 sig_type=std_logic lab=vss}
T {one of four, rm 45 ohm} 590 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 670 1100 0 0 {name=RM_np_4
L=1.9
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 670 1070 0 1 {name=l62 sig_type=std_logic lab=anode_np}
C {devices/lab_pin.sym} 670 1130 0 1 {name=l63 sig_type=std_logic lab=cm_np}
C {devices/lab_pin.sym} 650 1100 0 0 {name=l64 sig_type=std_logic lab=vss}
T {one of four, rm 45 ohm} 730 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1400 0 0 {name=CM1_np
model=cap_mim_m3_1
W=29.4
L=29.4
MF=24
spiceprefix=X}
C {devices/lab_pin.sym} 300 1370 0 1 {name=l65 sig_type=std_logic lab=cm_np}
C {devices/lab_pin.sym} 300 1430 0 1 {name=l66 sig_type=std_logic lab=vss}
T {cm, met3 to met4 half of stack} 360 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 620 1400 0 0 {name=CM2_np
model=cap_mim_m3_2
W=29.4
L=29.4
MF=24
spiceprefix=X}
C {devices/lab_pin.sym} 620 1370 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1430 0 1 {name=l68 sig_type=std_logic lab=cm_np}
T {cm, met4 to met5 half, 83 pf in all} 680 1380 0 0 0.2 0.2 {}
T {path rfp to bbn} 0 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MA_pn
L=0.15
W=84
nf=12
mult=1
ad=16.24
as=16.24
pd=116.64
ps=116.64
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l69 sig_type=std_logic lab=rfp}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l70 sig_type=std_logic lab=anode_pn}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l71 sig_type=std_logic lab=gate_a_pn}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l72 sig_type=std_logic lab=vss}
T {set a, 15 ohm on} 60 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 2000 0 0 {name=CA_pn
model=cap_mim_m3_1
W=13.5
L=13.5
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} -160 1970 0 1 {name=l73 sig_type=std_logic lab=gate_a_pn}
C {devices/lab_pin.sym} -160 2030 0 1 {name=l74 sig_type=std_logic lab=lon}
T {gate swing 1.55 v of 1.8 v} -100 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -160 2200 0 0 {name=RA_pn
L=80
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -160 2170 0 1 {name=l75 sig_type=std_logic lab=gate_a_pn}
C {devices/lab_pin.sym} -160 2230 0 1 {name=l76 sig_type=std_logic lab=bias_n_lon}
C {devices/lab_pin.sym} -180 2200 0 0 {name=l77 sig_type=std_logic lab=vss}
T {bias, 35 ns with coupling cap} -100 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1800 0 0 {name=MB_pn
L=0.15
W=50.04
nf=12
mult=1
ad=9.67
as=9.67
pd=71.36
ps=71.36
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 1770 0 1 {name=l78 sig_type=std_logic lab=anode_pn}
C {devices/lab_pin.sym} 1020 1830 0 1 {name=l79 sig_type=std_logic lab=bbn}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l80 sig_type=std_logic lab=gate_b_pn}
C {devices/lab_pin.sym} 1020 1800 0 1 {name=l81 sig_type=std_logic lab=vss}
T {set b, 25 ohm on} 1060 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2000 0 0 {name=CB_pn
model=cap_mim_m3_1
W=11.7
L=11.7
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 900 1970 0 1 {name=l82 sig_type=std_logic lab=gate_b_pn}
C {devices/lab_pin.sym} 900 2030 0 1 {name=l83 sig_type=std_logic lab=lop}
T {gate swing 1.55 v of 1.8 v} 960 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 2200 0 0 {name=RB_pn
L=80
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 2170 0 1 {name=l84 sig_type=std_logic lab=gate_b_pn}
C {devices/lab_pin.sym} 900 2230 0 1 {name=l85 sig_type=std_logic lab=bias_b_lop}
C {devices/lab_pin.sym} 880 2200 0 0 {name=l86 sig_type=std_logic lab=vss}
T {bias, 26 ns with coupling cap} 960 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 250 2000 0 0 {name=RM_pn_1
L=1.9
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 250 1970 0 1 {name=l87 sig_type=std_logic lab=anode_pn}
C {devices/lab_pin.sym} 250 2030 0 1 {name=l88 sig_type=std_logic lab=cm_pn}
C {devices/lab_pin.sym} 230 2000 0 0 {name=l89 sig_type=std_logic lab=vss}
T {one of four, rm 45 ohm} 310 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 390 2000 0 0 {name=RM_pn_2
L=1.9
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 390 1970 0 1 {name=l90 sig_type=std_logic lab=anode_pn}
C {devices/lab_pin.sym} 390 2030 0 1 {name=l91 sig_type=std_logic lab=cm_pn}
C {devices/lab_pin.sym} 370 2000 0 0 {name=l92 sig_type=std_logic lab=vss}
T {one of four, rm 45 ohm} 450 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 530 2000 0 0 {name=RM_pn_3
L=1.9
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 530 1970 0 1 {name=l93 sig_type=std_logic lab=anode_pn}
C {devices/lab_pin.sym} 530 2030 0 1 {name=l94 sig_type=std_logic lab=cm_pn}
C {devices/lab_pin.sym} 510 2000 0 0 {name=l95 sig_type=std_logic lab=vss}
T {one of four, rm 45 ohm} 590 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 670 2000 0 0 {name=RM_pn_4
L=1.9
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 670 1970 0 1 {name=l96 sig_type=std_logic lab=anode_pn}
C {devices/lab_pin.sym} 670 2030 0 1 {name=l97 sig_type=std_logic lab=cm_pn}
C {devices/lab_pin.sym} 650 2000 0 0 {name=l98 sig_type=std_logic lab=vss}
T {one of four, rm 45 ohm} 730 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2300 0 0 {name=CM1_pn
model=cap_mim_m3_1
W=29.4
L=29.4
MF=24
spiceprefix=X}
C {devices/lab_pin.sym} 300 2270 0 1 {name=l99 sig_type=std_logic lab=cm_pn}
C {devices/lab_pin.sym} 300 2330 0 1 {name=l100 sig_type=std_logic lab=vss}
T {cm, met3 to met4 half of stack} 360 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 620 2300 0 0 {name=CM2_pn
model=cap_mim_m3_2
W=29.4
L=29.4
MF=24
spiceprefix=X}
C {devices/lab_pin.sym} 620 2270 0 1 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 2330 0 1 {name=l102 sig_type=std_logic lab=cm_pn}
T {cm, met4 to met5 half, 83 pf in all} 680 2280 0 0 0.2 0.2 {}
T {path rfn to bbn} 0 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=MA_nn
L=0.15
W=84
nf=12
mult=1
ad=16.24
as=16.24
pd=116.64
ps=116.64
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l103 sig_type=std_logic lab=rfn}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l104 sig_type=std_logic lab=anode_nn}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l105 sig_type=std_logic lab=gate_a_nn}
C {devices/lab_pin.sym} 20 2700 0 1 {name=l106 sig_type=std_logic lab=vss}
T {set a, 15 ohm on} 60 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 2900 0 0 {name=CA_nn
model=cap_mim_m3_1
W=13.5
L=13.5
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} -160 2870 0 1 {name=l107 sig_type=std_logic lab=gate_a_nn}
C {devices/lab_pin.sym} -160 2930 0 1 {name=l108 sig_type=std_logic lab=lop}
T {gate swing 1.55 v of 1.8 v} -100 2880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -160 3100 0 0 {name=RA_nn
L=80
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -160 3070 0 1 {name=l109 sig_type=std_logic lab=gate_a_nn}
C {devices/lab_pin.sym} -160 3130 0 1 {name=l110 sig_type=std_logic lab=bias_n_lop}
C {devices/lab_pin.sym} -180 3100 0 0 {name=l111 sig_type=std_logic lab=vss}
T {bias, 35 ns with coupling cap} -100 3080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2700 0 0 {name=MB_nn
L=0.15
W=50.04
nf=12
mult=1
ad=9.67
as=9.67
pd=71.36
ps=71.36
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 2670 0 1 {name=l112 sig_type=std_logic lab=anode_nn}
C {devices/lab_pin.sym} 1020 2730 0 1 {name=l113 sig_type=std_logic lab=bbn}
C {devices/lab_pin.sym} 980 2700 0 0 {name=l114 sig_type=std_logic lab=gate_b_nn}
C {devices/lab_pin.sym} 1020 2700 0 1 {name=l115 sig_type=std_logic lab=vss}
T {set b, 25 ohm on} 1060 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2900 0 0 {name=CB_nn
model=cap_mim_m3_1
W=11.7
L=11.7
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 900 2870 0 1 {name=l116 sig_type=std_logic lab=gate_b_nn}
C {devices/lab_pin.sym} 900 2930 0 1 {name=l117 sig_type=std_logic lab=lon}
T {gate swing 1.55 v of 1.8 v} 960 2880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 3100 0 0 {name=RB_nn
L=80
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 3070 0 1 {name=l118 sig_type=std_logic lab=gate_b_nn}
C {devices/lab_pin.sym} 900 3130 0 1 {name=l119 sig_type=std_logic lab=bias_b_lon}
C {devices/lab_pin.sym} 880 3100 0 0 {name=l120 sig_type=std_logic lab=vss}
T {bias, 26 ns with coupling cap} 960 3080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 250 2900 0 0 {name=RM_nn_1
L=1.9
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 250 2870 0 1 {name=l121 sig_type=std_logic lab=anode_nn}
C {devices/lab_pin.sym} 250 2930 0 1 {name=l122 sig_type=std_logic lab=cm_nn}
C {devices/lab_pin.sym} 230 2900 0 0 {name=l123 sig_type=std_logic lab=vss}
T {one of four, rm 45 ohm} 310 2880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 390 2900 0 0 {name=RM_nn_2
L=1.9
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 390 2870 0 1 {name=l124 sig_type=std_logic lab=anode_nn}
C {devices/lab_pin.sym} 390 2930 0 1 {name=l125 sig_type=std_logic lab=cm_nn}
C {devices/lab_pin.sym} 370 2900 0 0 {name=l126 sig_type=std_logic lab=vss}
T {one of four, rm 45 ohm} 450 2880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 530 2900 0 0 {name=RM_nn_3
L=1.9
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 530 2870 0 1 {name=l127 sig_type=std_logic lab=anode_nn}
C {devices/lab_pin.sym} 530 2930 0 1 {name=l128 sig_type=std_logic lab=cm_nn}
C {devices/lab_pin.sym} 510 2900 0 0 {name=l129 sig_type=std_logic lab=vss}
T {one of four, rm 45 ohm} 590 2880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 670 2900 0 0 {name=RM_nn_4
L=1.9
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 670 2870 0 1 {name=l130 sig_type=std_logic lab=anode_nn}
C {devices/lab_pin.sym} 670 2930 0 1 {name=l131 sig_type=std_logic lab=cm_nn}
C {devices/lab_pin.sym} 650 2900 0 0 {name=l132 sig_type=std_logic lab=vss}
T {one of four, rm 45 ohm} 730 2880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 3200 0 0 {name=CM1_nn
model=cap_mim_m3_1
W=29.4
L=29.4
MF=24
spiceprefix=X}
C {devices/lab_pin.sym} 300 3170 0 1 {name=l133 sig_type=std_logic lab=cm_nn}
C {devices/lab_pin.sym} 300 3230 0 1 {name=l134 sig_type=std_logic lab=vss}
T {cm, met3 to met4 half of stack} 360 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 620 3200 0 0 {name=CM2_nn
model=cap_mim_m3_2
W=29.4
L=29.4
MF=24
spiceprefix=X}
C {devices/lab_pin.sym} 620 3170 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 3230 0 1 {name=l136 sig_type=std_logic lab=cm_nn}
T {cm, met4 to met5 half, 83 pf in all} 680 3180 0 0 0.2 0.2 {}
