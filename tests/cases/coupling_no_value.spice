* a capacitor line without its value
.subckt probe A B
C1 A B
.ends probe
