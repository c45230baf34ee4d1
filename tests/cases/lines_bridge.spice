* Unbalanced bridge between root and tap
R1 root a 1
R2 root b 2
R3 a tap 2
R4 b tap 1
R5 a b 1k
