* three nets over a substrate, with each value form the reader takes
.subckt probe A B C
X1 A B sky130_fd_pr__cap_mim_m3_1 l=2 w=2
C1 A B 1.5e-15
C2 B A 0.5f
C3 A C 2fF
c4 B C
+ 0.25p
C5 A untied_substrate 3e-15 $ to the substrate
C6 0 C 1.25e-15
C7 C untied_substrate 0.75e-15
.ends probe
