* tiny with a node lost from unit b: unreadable
.subckt gilbert_core a b c vss
XMa a b c vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XMb a b vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XR a c vss sky130_fd_pr__res_high_po W=1 L=2
.ends gilbert_core
