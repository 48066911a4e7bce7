* lo_buffer
.subckt lo_buffer inp inn outp outn vbd vdd vss

* LOADS
XRLp vdd outp vss sky130_fd_pr__res_high_po W=4 L=9.34 ; ~860 ohm: 0.64 V of drop at 1.48 mA; past the output pole the swing is I/wC; W=4 for 0.45% matching
XRLn vdd outn vss sky130_fd_pr__res_high_po W=4 L=9.34

* PAIR
XM1 outn inp t vss sky130_fd_pr__nfet_01v8 W=16.8 L=0.15 nf=6 ad=2.436 as=3.248 pd=18.54 ps=24.72 ; ~27 fF at the input with Miller, under 30 fF at ff_cold
XM2 outp inn t vss sky130_fd_pr__nfet_01v8 W=16.8 L=0.15 nf=6 ad=2.436 as=3.248 pd=18.54 ps=24.72

* TAIL
XMt t vbd vss vss sky130_fd_pr__nfet_01v8 W=120 L=0.5 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.28 ; 30 units of vbd: 1.48 mA at tt, 1.07 mA where the unit is least

.ends lo_buffer
