* A resistor of no resistance
R0 root a 0
R1 a tap 10
