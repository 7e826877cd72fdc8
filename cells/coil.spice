* Centre-tapped tank coil, pi model, 4 nH differential, Q = 10 at 1.5 GHz
.subckt coil p n ctr
* Series halves
L1 p  p1 2n
R1 p1 ctr 1.87
L2 n  n1 2n
R2 n1 ctr 1.87

* Shunt capacitance and substrate loss
C1 p  p2 30f
R3 p2 ctr 60
C2 n  n2 30f
R4 n2 ctr 60
.ends coil
