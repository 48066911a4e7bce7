* tiny with unit b's drain and source swapped: the same 42 faults, but its opens and gate pulls are its own (24 classes)
.subckt gilbert_core a b c vss
XMa a b c vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XMb c b a vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XR a c vss sky130_fd_pr__res_high_po W=1 L=2
XMd vss vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
.ends gilbert_core
