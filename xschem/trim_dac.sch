v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -360 0 0 {name=p1 lab=b0}
C {devices/ipin.sym} -600 -320 0 0 {name=p2 lab=b1}
C {devices/ipin.sym} -600 -280 0 0 {name=p3 lab=b2}
C {devices/ipin.sym} -600 -240 0 0 {name=p4 lab=b3}
C {devices/ipin.sym} -600 -200 0 0 {name=p5 lab=b4}
C {devices/ipin.sym} -600 -160 0 0 {name=p6 lab=b5}
C {devices/ipin.sym} -600 -120 0 0 {name=p7 lab=b6}
C {devices/ipin.sym} -600 -80 0 0 {name=p8 lab=vref}
C {devices/opin.sym} -600 -40 0 0 {name=p9 lab=out}
C {devices/opin.sym} -600 0 0 0 {name=p10 lab=mid}
C {devices/iopin.sym} -600 40 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -600 80 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2400 0 0 0 {name=RC0
L=8.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 -30 0 1 {name=l1 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 2400 30 0 1 {name=l2 sig_type=std_logic lab=vh}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {top, sets vh below vref} 2460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2550 0 0 0 {name=RC1
L=1.65
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2550 -30 0 1 {name=l4 sig_type=std_logic lab=vh}
C {devices/lab_pin.sym} 2550 30 0 1 {name=l5 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 2530 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {half span, 0.3 of a unit with its contact head (7.1 mV)} 2610 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2700 0 0 0 {name=RC2
L=1.65
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 -30 0 1 {name=l7 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 2700 30 0 1 {name=l8 sig_type=std_logic lab=vl}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l9 sig_type=std_logic lab=vss}
T {half span, same as RC1} 2760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2850 0 0 0 {name=RC3
L=8.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2850 -30 0 1 {name=l10 sig_type=std_logic lab=vl}
C {devices/lab_pin.sym} 2850 30 0 1 {name=l11 sig_type=std_logic lab=chain1}
C {devices/lab_pin.sym} 2830 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {bottom, one of 28 units} 2910 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 3000 0 0 0 {name=RC4
L=8.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3000 -30 0 1 {name=l13 sig_type=std_logic lab=chain1}
C {devices/lab_pin.sym} 3000 30 0 1 {name=l14 sig_type=std_logic lab=chain2}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {bottom, one of 28 units} 3060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 3150 0 0 0 {name=RC5
L=8.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3150 -30 0 1 {name=l16 sig_type=std_logic lab=chain2}
C {devices/lab_pin.sym} 3150 30 0 1 {name=l17 sig_type=std_logic lab=chain3}
C {devices/lab_pin.sym} 3130 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {bottom, one of 28 units} 3210 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 3300 0 0 0 {name=RC6
L=8.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3300 -30 0 1 {name=l19 sig_type=std_logic lab=chain3}
C {devices/lab_pin.sym} 3300 30 0 1 {name=l20 sig_type=std_logic lab=chain4}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l21 sig_type=std_logic lab=vss}
T {bottom, one of 28 units} 3360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 3450 0 0 0 {name=RC7
L=8.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3450 -30 0 1 {name=l22 sig_type=std_logic lab=chain4}
C {devices/lab_pin.sym} 3450 30 0 1 {name=l23 sig_type=std_logic lab=chain5}
C {devices/lab_pin.sym} 3430 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {bottom, one of 28 units} 3510 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 3600 0 0 0 {name=RC8
L=8.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3600 -30 0 1 {name=l25 sig_type=std_logic lab=chain5}
C {devices/lab_pin.sym} 3600 30 0 1 {name=l26 sig_type=std_logic lab=chain6}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l27 sig_type=std_logic lab=vss}
T {bottom, one of 28 units} 3660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 3750 0 0 0 {name=RC9
L=8.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3750 -30 0 1 {name=l28 sig_type=std_logic lab=chain6}
C {devices/lab_pin.sym} 3750 30 0 1 {name=l29 sig_type=std_logic lab=chain7}
C {devices/lab_pin.sym} 3730 0 0 0 {name=l30 sig_type=std_logic lab=vss}
T {bottom, one of 28 units} 3810 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2400 300 0 0 {name=RC10
L=8.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 270 0 1 {name=l31 sig_type=std_logic lab=chain7}
C {devices/lab_pin.sym} 2400 330 0 1 {name=l32 sig_type=std_logic lab=chain8}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l33 sig_type=std_logic lab=vss}
T {bottom, one of 28 units} 2460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2550 300 0 0 {name=RC11
L=8.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2550 270 0 1 {name=l34 sig_type=std_logic lab=chain8}
C {devices/lab_pin.sym} 2550 330 0 1 {name=l35 sig_type=std_logic lab=chain9}
C {devices/lab_pin.sym} 2530 300 0 0 {name=l36 sig_type=std_logic lab=vss}
T {bottom, one of 28 units} 2610 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2700 300 0 0 {name=RC12
L=8.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 270 0 1 {name=l37 sig_type=std_logic lab=chain9}
C {devices/lab_pin.sym} 2700 330 0 1 {name=l38 sig_type=std_logic lab=chain10}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l39 sig_type=std_logic lab=vss}
T {bottom, one of 28 units} 2760 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2850 300 0 0 {name=RC13
L=8.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2850 270 0 1 {name=l40 sig_type=std_logic lab=chain10}
C {devices/lab_pin.sym} 2850 330 0 1 {name=l41 sig_type=std_logic lab=chain11}
C {devices/lab_pin.sym} 2830 300 0 0 {name=l42 sig_type=std_logic lab=vss}
T {bottom, one of 28 units} 2910 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 3000 300 0 0 {name=RC14
L=8.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3000 270 0 1 {name=l43 sig_type=std_logic lab=chain11}
C {devices/lab_pin.sym} 3000 330 0 1 {name=l44 sig_type=std_logic lab=chain12}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l45 sig_type=std_logic lab=vss}
T {bottom, one of 28 units} 3060 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 3150 300 0 0 {name=RC15
L=8.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3150 270 0 1 {name=l46 sig_type=std_logic lab=chain12}
C {devices/lab_pin.sym} 3150 330 0 1 {name=l47 sig_type=std_logic lab=chain13}
C {devices/lab_pin.sym} 3130 300 0 0 {name=l48 sig_type=std_logic lab=vss}
T {bottom, one of 28 units} 3210 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 3300 300 0 0 {name=RC16
L=8.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3300 270 0 1 {name=l49 sig_type=std_logic lab=chain13}
C {devices/lab_pin.sym} 3300 330 0 1 {name=l50 sig_type=std_logic lab=chain14}
C {devices/lab_pin.sym} 3280 300 0 0 {name=l51 sig_type=std_logic lab=vss}
T {bottom, one of 28 units} 3360 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 3450 300 0 0 {name=RC17
L=8.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3450 270 0 1 {name=l52 sig_type=std_logic lab=chain14}
C {devices/lab_pin.sym} 3450 330 0 1 {name=l53 sig_type=std_logic lab=chain15}
C {devices/lab_pin.sym} 3430 300 0 0 {name=l54 sig_type=std_logic lab=vss}
T {bottom, one of 28 units} 3510 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 3600 300 0 0 {name=RC18
L=8.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3600 270 0 1 {name=l55 sig_type=std_logic lab=chain15}
C {devices/lab_pin.sym} 3600 330 0 1 {name=l56 sig_type=std_logic lab=chain16}
C {devices/lab_pin.sym} 3580 300 0 0 {name=l57 sig_type=std_logic lab=vss}
T {bottom, one of 28 units} 3660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 3750 300 0 0 {name=RC19
L=8.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3750 270 0 1 {name=l58 sig_type=std_logic lab=chain16}
C {devices/lab_pin.sym} 3750 330 0 1 {name=l59 sig_type=std_logic lab=chain17}
C {devices/lab_pin.sym} 3730 300 0 0 {name=l60 sig_type=std_logic lab=vss}
T {bottom, one of 28 units} 3810 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2400 600 0 0 {name=RC20
L=8.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 570 0 1 {name=l61 sig_type=std_logic lab=chain17}
C {devices/lab_pin.sym} 2400 630 0 1 {name=l62 sig_type=std_logic lab=chain18}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l63 sig_type=std_logic lab=vss}
T {bottom, one of 28 units} 2460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2550 600 0 0 {name=RC21
L=8.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2550 570 0 1 {name=l64 sig_type=std_logic lab=chain18}
C {devices/lab_pin.sym} 2550 630 0 1 {name=l65 sig_type=std_logic lab=chain19}
C {devices/lab_pin.sym} 2530 600 0 0 {name=l66 sig_type=std_logic lab=vss}
T {bottom, one of 28 units} 2610 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2700 600 0 0 {name=RC22
L=8.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 570 0 1 {name=l67 sig_type=std_logic lab=chain19}
C {devices/lab_pin.sym} 2700 630 0 1 {name=l68 sig_type=std_logic lab=chain20}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l69 sig_type=std_logic lab=vss}
T {bottom, one of 28 units} 2760 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2850 600 0 0 {name=RC23
L=8.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2850 570 0 1 {name=l70 sig_type=std_logic lab=chain20}
C {devices/lab_pin.sym} 2850 630 0 1 {name=l71 sig_type=std_logic lab=chain21}
C {devices/lab_pin.sym} 2830 600 0 0 {name=l72 sig_type=std_logic lab=vss}
T {bottom, one of 28 units} 2910 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 3000 600 0 0 {name=RC24
L=8.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3000 570 0 1 {name=l73 sig_type=std_logic lab=chain21}
C {devices/lab_pin.sym} 3000 630 0 1 {name=l74 sig_type=std_logic lab=chain22}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l75 sig_type=std_logic lab=vss}
T {bottom, one of 28 units} 3060 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 3150 600 0 0 {name=RC25
L=8.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3150 570 0 1 {name=l76 sig_type=std_logic lab=chain22}
C {devices/lab_pin.sym} 3150 630 0 1 {name=l77 sig_type=std_logic lab=chain23}
C {devices/lab_pin.sym} 3130 600 0 0 {name=l78 sig_type=std_logic lab=vss}
T {bottom, one of 28 units} 3210 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 3300 600 0 0 {name=RC26
L=8.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3300 570 0 1 {name=l79 sig_type=std_logic lab=chain23}
C {devices/lab_pin.sym} 3300 630 0 1 {name=l80 sig_type=std_logic lab=chain24}
C {devices/lab_pin.sym} 3280 600 0 0 {name=l81 sig_type=std_logic lab=vss}
T {bottom, one of 28 units} 3360 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 3450 600 0 0 {name=RC27
L=8.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3450 570 0 1 {name=l82 sig_type=std_logic lab=chain24}
C {devices/lab_pin.sym} 3450 630 0 1 {name=l83 sig_type=std_logic lab=chain25}
C {devices/lab_pin.sym} 3430 600 0 0 {name=l84 sig_type=std_logic lab=vss}
T {bottom, one of 28 units} 3510 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 3600 600 0 0 {name=RC28
L=8.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3600 570 0 1 {name=l85 sig_type=std_logic lab=chain25}
C {devices/lab_pin.sym} 3600 630 0 1 {name=l86 sig_type=std_logic lab=chain26}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l87 sig_type=std_logic lab=vss}
T {bottom, one of 28 units} 3660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 3750 600 0 0 {name=RC29
L=8.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3750 570 0 1 {name=l88 sig_type=std_logic lab=chain26}
C {devices/lab_pin.sym} 3750 630 0 1 {name=l89 sig_type=std_logic lab=chain27}
C {devices/lab_pin.sym} 3730 600 0 0 {name=l90 sig_type=std_logic lab=vss}
T {bottom, one of 28 units} 3810 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2400 900 0 0 {name=RC30
L=8.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 870 0 1 {name=l91 sig_type=std_logic lab=chain27}
C {devices/lab_pin.sym} 2400 930 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l93 sig_type=std_logic lab=vss}
T {bottom, one of 28 units} 2460 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MINVP0
L=0.15
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 1 {name=l94 sig_type=std_logic lab=bitb0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l95 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l97 sig_type=std_logic lab=vdd}
T {complement of the bit} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MINVN0
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 120 0 1 {name=l98 sig_type=std_logic lab=bitb0}
C {devices/lab_pin.sym} -20 150 0 0 {name=l99 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 20 180 0 1 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l101 sig_type=std_logic lab=vss}
T {minimum inverter} 60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MH0
L=0.15
W=5
nf=1
mult=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l102 sig_type=std_logic lab=vh}
C {devices/lab_pin.sym} -20 400 0 0 {name=l103 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 20 430 0 1 {name=l104 sig_type=std_logic lab=leg0}
C {devices/lab_pin.sym} 20 400 0 1 {name=l105 sig_type=std_logic lab=vss}
T {to vh, ron well below 2r} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=ML0
L=0.15
W=5
nf=1
mult=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 520 0 1 {name=l106 sig_type=std_logic lab=vl}
C {devices/lab_pin.sym} -20 550 0 0 {name=l107 sig_type=std_logic lab=bitb0}
C {devices/lab_pin.sym} 20 580 0 1 {name=l108 sig_type=std_logic lab=leg0}
C {devices/lab_pin.sym} 20 550 0 1 {name=l109 sig_type=std_logic lab=vss}
T {to vl, same as high side} 60 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 800 0 0 {name=RL0a
L=425.6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 770 0 1 {name=l110 sig_type=std_logic lab=leg0}
C {devices/lab_pin.sym} 0 830 0 1 {name=l111 sig_type=std_logic lab=legmid0}
C {devices/lab_pin.sym} -20 800 0 0 {name=l112 sig_type=std_logic lab=vss}
T {2r leg, first unit} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 950 0 0 {name=RL0b
L=425.6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 920 0 1 {name=l113 sig_type=std_logic lab=legmid0}
C {devices/lab_pin.sym} 0 980 0 1 {name=l114 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} -20 950 0 0 {name=l115 sig_type=std_logic lab=vss}
T {2r leg, second unit} 60 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 150 1200 0 0 {name=RS0
L=425.6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 150 1170 0 1 {name=l116 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 150 1230 0 1 {name=l117 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 130 1200 0 0 {name=l118 sig_type=std_logic lab=vss}
T {series r, one unit} 210 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MINVP1
L=0.15
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 30 0 1 {name=l119 sig_type=std_logic lab=bitb1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l120 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 0 0 1 {name=l122 sig_type=std_logic lab=vdd}
T {complement of the bit} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MINVN1
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 120 0 1 {name=l123 sig_type=std_logic lab=bitb1}
C {devices/lab_pin.sym} 280 150 0 0 {name=l124 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 320 180 0 1 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 150 0 1 {name=l126 sig_type=std_logic lab=vss}
T {minimum inverter} 360 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MH1
L=0.15
W=5
nf=1
mult=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 370 0 1 {name=l127 sig_type=std_logic lab=vh}
C {devices/lab_pin.sym} 280 400 0 0 {name=l128 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 320 430 0 1 {name=l129 sig_type=std_logic lab=leg1}
C {devices/lab_pin.sym} 320 400 0 1 {name=l130 sig_type=std_logic lab=vss}
T {to vh, ron well below 2r} 360 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 550 0 0 {name=ML1
L=0.15
W=5
nf=1
mult=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 520 0 1 {name=l131 sig_type=std_logic lab=vl}
C {devices/lab_pin.sym} 280 550 0 0 {name=l132 sig_type=std_logic lab=bitb1}
C {devices/lab_pin.sym} 320 580 0 1 {name=l133 sig_type=std_logic lab=leg1}
C {devices/lab_pin.sym} 320 550 0 1 {name=l134 sig_type=std_logic lab=vss}
T {to vl, same as high side} 360 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 800 0 0 {name=RL1a
L=425.6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 770 0 1 {name=l135 sig_type=std_logic lab=leg1}
C {devices/lab_pin.sym} 300 830 0 1 {name=l136 sig_type=std_logic lab=legmid1}
C {devices/lab_pin.sym} 280 800 0 0 {name=l137 sig_type=std_logic lab=vss}
T {2r leg, first unit} 360 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 950 0 0 {name=RL1b
L=425.6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 920 0 1 {name=l138 sig_type=std_logic lab=legmid1}
C {devices/lab_pin.sym} 300 980 0 1 {name=l139 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 280 950 0 0 {name=l140 sig_type=std_logic lab=vss}
T {2r leg, second unit} 360 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 450 1200 0 0 {name=RS1
L=425.6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 450 1170 0 1 {name=l141 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 450 1230 0 1 {name=l142 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 430 1200 0 0 {name=l143 sig_type=std_logic lab=vss}
T {series r, one unit} 510 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MINVP2
L=0.15
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 30 0 1 {name=l144 sig_type=std_logic lab=bitb2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l145 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l147 sig_type=std_logic lab=vdd}
T {complement of the bit} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MINVN2
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 120 0 1 {name=l148 sig_type=std_logic lab=bitb2}
C {devices/lab_pin.sym} 580 150 0 0 {name=l149 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 620 180 0 1 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 150 0 1 {name=l151 sig_type=std_logic lab=vss}
T {minimum inverter} 660 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MH2
L=0.15
W=5
nf=1
mult=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 370 0 1 {name=l152 sig_type=std_logic lab=vh}
C {devices/lab_pin.sym} 580 400 0 0 {name=l153 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 620 430 0 1 {name=l154 sig_type=std_logic lab=leg2}
C {devices/lab_pin.sym} 620 400 0 1 {name=l155 sig_type=std_logic lab=vss}
T {to vh, ron well below 2r} 660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 550 0 0 {name=ML2
L=0.15
W=5
nf=1
mult=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 520 0 1 {name=l156 sig_type=std_logic lab=vl}
C {devices/lab_pin.sym} 580 550 0 0 {name=l157 sig_type=std_logic lab=bitb2}
C {devices/lab_pin.sym} 620 580 0 1 {name=l158 sig_type=std_logic lab=leg2}
C {devices/lab_pin.sym} 620 550 0 1 {name=l159 sig_type=std_logic lab=vss}
T {to vl, same as high side} 660 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 800 0 0 {name=RL2a
L=425.6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 770 0 1 {name=l160 sig_type=std_logic lab=leg2}
C {devices/lab_pin.sym} 600 830 0 1 {name=l161 sig_type=std_logic lab=legmid2}
C {devices/lab_pin.sym} 580 800 0 0 {name=l162 sig_type=std_logic lab=vss}
T {2r leg, first unit} 660 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 950 0 0 {name=RL2b
L=425.6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 920 0 1 {name=l163 sig_type=std_logic lab=legmid2}
C {devices/lab_pin.sym} 600 980 0 1 {name=l164 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 580 950 0 0 {name=l165 sig_type=std_logic lab=vss}
T {2r leg, second unit} 660 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 750 1200 0 0 {name=RS2
L=425.6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 750 1170 0 1 {name=l166 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 750 1230 0 1 {name=l167 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 730 1200 0 0 {name=l168 sig_type=std_logic lab=vss}
T {series r, one unit} 810 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MINVP3
L=0.15
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 30 0 1 {name=l169 sig_type=std_logic lab=bitb3}
C {devices/lab_pin.sym} 880 0 0 0 {name=l170 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 0 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {complement of the bit} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=MINVN3
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 120 0 1 {name=l173 sig_type=std_logic lab=bitb3}
C {devices/lab_pin.sym} 880 150 0 0 {name=l174 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 920 180 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 150 0 1 {name=l176 sig_type=std_logic lab=vss}
T {minimum inverter} 960 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MH3
L=0.15
W=5
nf=1
mult=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 370 0 1 {name=l177 sig_type=std_logic lab=vh}
C {devices/lab_pin.sym} 880 400 0 0 {name=l178 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 920 430 0 1 {name=l179 sig_type=std_logic lab=leg3}
C {devices/lab_pin.sym} 920 400 0 1 {name=l180 sig_type=std_logic lab=vss}
T {to vh, ron well below 2r} 960 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 550 0 0 {name=ML3
L=0.15
W=5
nf=1
mult=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 520 0 1 {name=l181 sig_type=std_logic lab=vl}
C {devices/lab_pin.sym} 880 550 0 0 {name=l182 sig_type=std_logic lab=bitb3}
C {devices/lab_pin.sym} 920 580 0 1 {name=l183 sig_type=std_logic lab=leg3}
C {devices/lab_pin.sym} 920 550 0 1 {name=l184 sig_type=std_logic lab=vss}
T {to vl, same as high side} 960 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 800 0 0 {name=RL3a
L=425.6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 770 0 1 {name=l185 sig_type=std_logic lab=leg3}
C {devices/lab_pin.sym} 900 830 0 1 {name=l186 sig_type=std_logic lab=legmid3}
C {devices/lab_pin.sym} 880 800 0 0 {name=l187 sig_type=std_logic lab=vss}
T {2r leg, first unit} 960 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 950 0 0 {name=RL3b
L=425.6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 920 0 1 {name=l188 sig_type=std_logic lab=legmid3}
C {devices/lab_pin.sym} 900 980 0 1 {name=l189 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 880 950 0 0 {name=l190 sig_type=std_logic lab=vss}
T {2r leg, second unit} 960 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1050 1200 0 0 {name=RS3
L=425.6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1050 1170 0 1 {name=l191 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1050 1230 0 1 {name=l192 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1030 1200 0 0 {name=l193 sig_type=std_logic lab=vss}
T {series r, one unit} 1110 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MINVP4
L=0.15
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l194 sig_type=std_logic lab=bitb4}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l195 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l197 sig_type=std_logic lab=vdd}
T {complement of the bit} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MINVN4
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l198 sig_type=std_logic lab=bitb4}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l199 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l200 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l201 sig_type=std_logic lab=vss}
T {minimum inverter} 1260 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MH4
L=0.15
W=5
nf=1
mult=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l202 sig_type=std_logic lab=vh}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l203 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l204 sig_type=std_logic lab=leg4}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l205 sig_type=std_logic lab=vss}
T {to vh, ron well below 2r} 1260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 550 0 0 {name=ML4
L=0.15
W=5
nf=1
mult=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l206 sig_type=std_logic lab=vl}
C {devices/lab_pin.sym} 1180 550 0 0 {name=l207 sig_type=std_logic lab=bitb4}
C {devices/lab_pin.sym} 1220 580 0 1 {name=l208 sig_type=std_logic lab=leg4}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l209 sig_type=std_logic lab=vss}
T {to vl, same as high side} 1260 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 800 0 0 {name=RL4a
L=425.6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 770 0 1 {name=l210 sig_type=std_logic lab=leg4}
C {devices/lab_pin.sym} 1200 830 0 1 {name=l211 sig_type=std_logic lab=legmid4}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l212 sig_type=std_logic lab=vss}
T {2r leg, first unit} 1260 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 950 0 0 {name=RL4b
L=425.6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 920 0 1 {name=l213 sig_type=std_logic lab=legmid4}
C {devices/lab_pin.sym} 1200 980 0 1 {name=l214 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1180 950 0 0 {name=l215 sig_type=std_logic lab=vss}
T {2r leg, second unit} 1260 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1350 1200 0 0 {name=RS4
L=425.6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1350 1170 0 1 {name=l216 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1350 1230 0 1 {name=l217 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1330 1200 0 0 {name=l218 sig_type=std_logic lab=vss}
T {series r, one unit} 1410 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MINVP5
L=0.15
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l219 sig_type=std_logic lab=bitb5}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l220 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l221 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l222 sig_type=std_logic lab=vdd}
T {complement of the bit} 1560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=MINVN5
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l223 sig_type=std_logic lab=bitb5}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l224 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 1520 180 0 1 {name=l225 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l226 sig_type=std_logic lab=vss}
T {minimum inverter} 1560 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MH5
L=0.15
W=5
nf=1
mult=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l227 sig_type=std_logic lab=vh}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l228 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l229 sig_type=std_logic lab=leg5}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l230 sig_type=std_logic lab=vss}
T {to vh, ron well below 2r} 1560 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 550 0 0 {name=ML5
L=0.15
W=5
nf=1
mult=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 520 0 1 {name=l231 sig_type=std_logic lab=vl}
C {devices/lab_pin.sym} 1480 550 0 0 {name=l232 sig_type=std_logic lab=bitb5}
C {devices/lab_pin.sym} 1520 580 0 1 {name=l233 sig_type=std_logic lab=leg5}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l234 sig_type=std_logic lab=vss}
T {to vl, same as high side} 1560 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 800 0 0 {name=RL5a
L=425.6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 770 0 1 {name=l235 sig_type=std_logic lab=leg5}
C {devices/lab_pin.sym} 1500 830 0 1 {name=l236 sig_type=std_logic lab=legmid5}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l237 sig_type=std_logic lab=vss}
T {2r leg, first unit} 1560 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 950 0 0 {name=RL5b
L=425.6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 920 0 1 {name=l238 sig_type=std_logic lab=legmid5}
C {devices/lab_pin.sym} 1500 980 0 1 {name=l239 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1480 950 0 0 {name=l240 sig_type=std_logic lab=vss}
T {2r leg, second unit} 1560 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1650 1200 0 0 {name=RS5
L=425.6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1650 1170 0 1 {name=l241 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1650 1230 0 1 {name=l242 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1630 1200 0 0 {name=l243 sig_type=std_logic lab=vss}
T {series r, one unit} 1710 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MINVP6
L=0.15
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l244 sig_type=std_logic lab=bitb6}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l245 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l246 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l247 sig_type=std_logic lab=vdd}
T {complement of the bit} 1860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=MINVN6
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l248 sig_type=std_logic lab=bitb6}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l249 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 1820 180 0 1 {name=l250 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l251 sig_type=std_logic lab=vss}
T {minimum inverter} 1860 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MH6
L=0.15
W=5
nf=1
mult=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l252 sig_type=std_logic lab=vh}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l253 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l254 sig_type=std_logic lab=leg6}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l255 sig_type=std_logic lab=vss}
T {to vh, ron well below 2r} 1860 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 550 0 0 {name=ML6
L=0.15
W=5
nf=1
mult=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l256 sig_type=std_logic lab=vl}
C {devices/lab_pin.sym} 1780 550 0 0 {name=l257 sig_type=std_logic lab=bitb6}
C {devices/lab_pin.sym} 1820 580 0 1 {name=l258 sig_type=std_logic lab=leg6}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l259 sig_type=std_logic lab=vss}
T {to vl, same as high side} 1860 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1800 800 0 0 {name=RL6a
L=425.6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 770 0 1 {name=l260 sig_type=std_logic lab=leg6}
C {devices/lab_pin.sym} 1800 830 0 1 {name=l261 sig_type=std_logic lab=legmid6}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l262 sig_type=std_logic lab=vss}
T {2r leg, first unit} 1860 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1800 950 0 0 {name=RL6b
L=425.6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 920 0 1 {name=l263 sig_type=std_logic lab=legmid6}
C {devices/lab_pin.sym} 1800 980 0 1 {name=l264 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1780 950 0 0 {name=l265 sig_type=std_logic lab=vss}
T {2r leg, second unit} 1860 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MT
L=0.15
W=5
nf=1
mult=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l266 sig_type=std_logic lab=vl}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l267 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l268 sig_type=std_logic lab=term}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l269 sig_type=std_logic lab=vss}
T {matches leg switches} 2160 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2100 800 0 0 {name=RTa
L=425.6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2100 770 0 1 {name=l270 sig_type=std_logic lab=term}
C {devices/lab_pin.sym} 2100 830 0 1 {name=l271 sig_type=std_logic lab=termmid}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l272 sig_type=std_logic lab=vss}
T {2r termination} 2160 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2100 950 0 0 {name=RTb
L=425.6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2100 920 0 1 {name=l273 sig_type=std_logic lab=termmid}
C {devices/lab_pin.sym} 2100 980 0 1 {name=l274 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 2080 950 0 0 {name=l275 sig_type=std_logic lab=vss}
T {2r termination} 2160 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -300 1200 0 0 {name=RDL
L=425.6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -300 1170 0 1 {name=l276 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -300 1230 0 1 {name=l277 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -320 1200 0 0 {name=l278 sig_type=std_logic lab=vss}
T {end dummy} -240 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2100 1200 0 0 {name=RDR
L=425.6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2100 1170 0 1 {name=l279 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2100 1230 0 1 {name=l280 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l281 sig_type=std_logic lab=vss}
T {end dummy} 2160 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2250 0 0 0 {name=RCDL
L=8.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2250 -30 0 1 {name=l282 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2250 30 0 1 {name=l283 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2230 0 0 0 {name=l284 sig_type=std_logic lab=vss}
T {end dummy of the string row} 2310 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 3900 0 0 0 {name=RCDR
L=8.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3900 -30 0 1 {name=l285 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3900 30 0 1 {name=l286 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l287 sig_type=std_logic lab=vss}
T {end dummy of the string row} 3960 -20 0 0 0.2 0.2 {}
T {ladder unit 0.69 x 425.6 um, 201 kohm: the string between vh and vl is 0.33 kohm, so its load stays near 0.04 LSB, and the area gives 0.07 LSB sigma at the code 63 to 64 step} -300 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 0 0 0 {name=CBO1
model=cap_mim_m3_1
W=29.4
L=29.4
MF=24
spiceprefix=X}
C {devices/lab_pin.sym} 4200 -30 0 1 {name=l288 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 4200 30 0 1 {name=l289 sig_type=std_logic lab=vss}
T {bypass of out, met3 to met4 half: 84 pf in all holds the port below 1 kohm at the 2 mhz beat, against 200 kohm of ladder} 4260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 4200 300 0 0 {name=CBO2
model=cap_mim_m3_2
W=29.4
L=29.4
MF=24
spiceprefix=X}
C {devices/lab_pin.sym} 4200 270 0 1 {name=l290 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4200 330 0 1 {name=l291 sig_type=std_logic lab=out}
T {bypass of out, met4 to met5 half} 4260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 600 0 0 {name=CBM1
model=cap_mim_m3_1
W=29.4
L=29.4
MF=24
spiceprefix=X}
C {devices/lab_pin.sym} 4200 570 0 1 {name=l292 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 4200 630 0 1 {name=l293 sig_type=std_logic lab=vss}
T {bypass of mid, same as out, so both halves of the quad see one impedance at the beat} 4260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 4200 900 0 0 {name=CBM2
model=cap_mim_m3_2
W=29.4
L=29.4
MF=24
spiceprefix=X}
C {devices/lab_pin.sym} 4200 870 0 1 {name=l294 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4200 930 0 1 {name=l295 sig_type=std_logic lab=mid}
T {bypass of mid, met4 to met5 half} 4260 880 0 0 0.2 0.2 {}
T {no dc current reaches out or mid, so the bypass adds no offset, but out now settles with about 16 us (200 kohm and 84 pf): every bench presets it} 4200 1100 0 0 0.2 0.2 {}
