* a netlist without a capacitor
.subckt probe A B
X1 A B sky130_fd_pr__cap_mim_m3_1 l=2 w=2
R1 A B 1k
.ends probe
