* Resistor network with a parallel pair, a dangling branch and a part apart
.subckt line root
R0 root a 10
R1 a tap 20
R2 tap a 20
R3 a b 100
R4 x y 5
C0 root sub 1.5f
C1 tap sub 2f
.ends
