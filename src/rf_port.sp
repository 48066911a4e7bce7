* rf_port
.subckt rf_port rfp rfn vrf vss

* TERMINATION
XRtp rfp vrf vss sky130_fd_pr__res_high_po W=20 L=1.75 ; ~50 ohm with its contact heads
XRtn rfn vrf vss sky130_fd_pr__res_high_po W=20 L=1.75
XCvrf vrf vss sky130_fd_pr__cap_mim_m3_1 W=32 L=32 ; ~2 pF: the centre tap at AC ground

.ends rf_port
