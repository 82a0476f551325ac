.subckt coil a b l=1n
* q of 10 at 2.441 GHz
l1 a mid {l}
r1 mid b {2*3.14159265*2.441e9*l/10}
.ends coil
