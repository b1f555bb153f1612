* network: four clock switches and one device under stress, with every net at the top level
.subckt switch_n d g s b
x1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
xss 0 gss 0 0 switch_n
xs1 0 gs1 0 0 switch_n
xsi 0 gsi 0 0 switch_n
xsf 0 gsf 0 0 switch_n
xst 0 gst 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.end
