* A device that no line holds
R0 root tap 10
Q1 c b e npn13G2
