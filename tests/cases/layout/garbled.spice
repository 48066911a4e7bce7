* a flat extraction with a line that is neither a device nor a capacitor
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=1.16 ps=8.58 w=4 l=0.15
V1 d 0 1.8
