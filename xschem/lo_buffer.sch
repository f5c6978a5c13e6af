v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 40 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP1
L=0.15
W=9.6
nf=2
mult=1
ad=1.392
as=2.784
pd=10.18
ps=20.36
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l1 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {four times the area of 2.4 um for matching} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1
L=0.15
W=3.2
nf=2
mult=1
ad=0.464
as=0.928
pd=3.78
ps=7.56
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 20 130 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 100 0 0 {name=l7 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {four times the area of 0.8 um halves the threshold sigma} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MP2
L=0.15
W=18
nf=2
mult=1
ad=2.61
as=5.22
pd=18.58
ps=37.16
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l9 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l11 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {2.3 times the area for matching, p to n sets the duty} 460 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MN2
L=0.15
W=8
nf=2
mult=1
ad=1.16
as=2.32
pd=8.58
ps=17.16
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l13 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 420 130 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 100 0 0 {name=l15 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 420 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {2.7 times the area, fast edge into stage 3} 460 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MP3
L=0.15
W=42
nf=6
mult=1
ad=6.09
as=8.12
pd=43.74
ps=58.32
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l17 sig_type=std_logic lab=stage3}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l19 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {sized so the output stage rises within 60 ps at ss} 860 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MN3
L=0.15
W=14
nf=2
mult=1
ad=2.03
as=4.06
pd=14.58
ps=29.16
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l21 sig_type=std_logic lab=stage3}
C {devices/lab_pin.sym} 820 130 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 100 0 0 {name=l23 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 820 100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {p to n ratio trims the duty} 860 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MP4
L=0.15
W=126
nf=14
mult=1
ad=18.27
as=20.88
pd=130.06
ps=148.64
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l27 sig_type=std_logic lab=stage3}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {gate rise under 60 ps at ss, -30 C} 1260 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MN4
L=0.15
W=34
nf=6
mult=1
ad=4.93
as=6.57333
pd=35.74
ps=47.6533
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l29 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l31 sig_type=std_logic lab=stage3}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l32 sig_type=std_logic lab=vss}
T {gate fall under 60 ps at ss, 85 C} 1260 80 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 0 0 0 {name=CW_out
m=1
value=40f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l33 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l34 sig_type=std_logic lab=vss}
T {estimated wire load} 1760 -20 0 0 0.2 0.2 {}
