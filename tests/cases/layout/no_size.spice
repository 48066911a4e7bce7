* a flat extraction whose MOS has no ad
X0 d g s vss sky130_fd_pr__nfet_01v8 pd=4.33 as=1.16 ps=8.58 w=4 l=0.15
