* a capacitor value that is no number
.subckt probe A B
C1 A B 1.5e-15
C2 A B 1.5e-1x5
.ends probe
