* lumped coils, an ideal inductor with a series resistance setting q at 942 mhz

.subckt coil_gate a b l=22.6n
.param q=30 f0=942e6
l1 a mid {l}
r1 mid b {2*3.141592654*f0*l/q}
.ends coil_gate

.subckt coil_degen a b l=2n
.param q=15 f0=942e6
l1 a mid {l}
r1 mid b {2*3.141592654*f0*l/q}
.ends coil_degen

.subckt coil_tank a b l=21.5n
.param q=8 f0=942e6
l1 a mid {l}
r1 mid b {2*3.141592654*f0*l/q}
.ends coil_tank
