* Root and tap on pieces apart
R0 root a 10
R1 b tap 10
C0 a sub 1f
