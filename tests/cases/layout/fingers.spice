* a small flat extraction written for the tests: a two-finger NMOS whose drain and
* source alternate, a one-finger NMOS on another gate, a resistor and two capacitors
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=1.16 ps=8.58 w=4 l=0.15
X1 s g d vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.0 as=0.25 ps=2.0 w=4 l=0.15
X2 d g2 s vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X3 s mid# vss sky130_fd_pr__res_high_po w=1 l=5
C0 d vss 1.5f $ **FLOATING
C1 g s 0.2f
