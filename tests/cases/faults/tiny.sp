* tiny: a known-answer netlist for the fault enumeration (tests/test_faults.py)
* two equal units, a resistor and a dummy: 42 faults in 19 classes, the dummy left out
.subckt gilbert_core a b c vss
XMa a b c vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ; unit a
XMb a b c vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
+ nf=1
XR a c vss sky130_fd_pr__res_high_po W=1 L=2
XMd vss vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
.ends gilbert_core
