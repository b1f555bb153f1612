* cells of the cut-down ota: a pair of two active fingers a side, a one-finger load and a nulling resistor
.subckt pair_x DA GA S GB DB B
X1 S B S B sky130_fd_pr__nfet_01v8 w=5 l=0.3
X2 DA GA S B sky130_fd_pr__nfet_01v8 w=5 l=0.3
X3 DB GB S B sky130_fd_pr__nfet_01v8 w=5 l=0.3
X4 DA GA S B sky130_fd_pr__nfet_01v8 w=5 l=0.3
X5 DB GB S B sky130_fd_pr__nfet_01v8 w=5 l=0.3
X6 S B S B sky130_fd_pr__nfet_01v8 w=5 l=0.3
.ends pair_x
.subckt load_y D G S B
X1 D G S B sky130_fd_pr__pfet_01v8 w=4 l=1
.ends load_y
.subckt rz_z A B
R1 A B 5k
.ends rz_z
.subckt ota INP INN OUTP OUTN VDD VSS
Xpair dn INP tail INN dp VSS pair_x
Xload dn pb VDD VDD load_y
Xrzn OUTP dn rz_z
.ends ota
