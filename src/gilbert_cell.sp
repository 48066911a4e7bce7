* gilbert_cell
.include src/gilbert_core.sp

.subckt gilbert_cell rfp rfn lop lon ifp ifn sp sn vlo vbp vdd vss

* CORE (drawn: layout/gilbert_core.tcl; the rows simulate its extraction)
Xcore rfp rfn glp gln ifp ifn csp csn sp sn vss gilbert_core

* LO COUPLING
XClop lop glp sky130_fd_pr__cap_mim_m3_1 W=31 L=31 ; ~2 pF, 20 x two quad gates and their wire
XClon lon gln sky130_fd_pr__cap_mim_m3_1 W=31 L=31
XRlop vlo glp vss sky130_fd_pr__res_high_po W=1 L=14.2 ; 5 kohm: 10 ns with the coupler, >> its 33 ohm at 2.4 GHz
XRlon vlo gln vss sky130_fd_pr__res_high_po W=1 L=14.2
XCvlo vlo vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* DEGENERATION BYPASS
* Lowers the degeneration at the RF alone: each split tail's noise current then closes
* through it instead of turning differential in the Gm pair, and Rdeg's own noise with it.
XCdeg sp sn sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2 ; 0.9 pF, 74 ohm at 2.4 GHz across Rdeg's 100 ohm

* LOADS
XRLp vdd ifp vss sky130_fd_pr__res_high_po W=2 L=3.6 ; ~0.8 kohm: the 0.52 mA left by the bleed drops 0.42 V at tt
XRLn vdd ifn vss sky130_fd_pr__res_high_po W=2 L=3.6

* BLEED
XRbp vdd bsp vss sky130_fd_pr__res_high_po W=15 L=8.06 ; ~200 ohm, 1/15 of the replica's: 0.15 V, gm*Rs ~1.5
XRbn vdd bsn vss sky130_fd_pr__res_high_po W=15 L=8.06
XMbp csp vbp bsp vdd sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28 ; 0.78 mA, 15 x the PMOS replica in tail_mirror
XMbn csn vbp bsn vdd sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
XCvbp vbp vdd sky130_fd_pr__cap_mim_m3_1 W=22 L=22 ; VBP to vdd at the RF

* IF FILTER
XCif ifp ifn sky130_fd_pr__cap_mim_m3_1 W=19.8 L=19.8 ; 0.77 pF: differential pole ~115 MHz with RL
XCifp ifp vss sky130_fd_pr__cap_mim_m3_1 W=13.6 L=13.6 ; 0.37 pF: the common mode at 2 x LO
XCifn ifn vss sky130_fd_pr__cap_mim_m3_1 W=13.6 L=13.6

* WIRE LOADS
* From the drawn core's ports to the cell's other devices; the routes inside the core
* are in its extraction.
Cw_rfp rfp vss 10f ; wire-load estimate: the cell's rfp pin to the core's rfp port, ~100 um
Cw_rfn rfn vss 10f ; wire-load estimate: as rfp
Cw_glp glp vss 5f ; wire-load estimate: LO MIM and bias resistor to the core's lop port, ~50 um
Cw_gln gln vss 5f ; wire-load estimate: as glp
Cw_csp csp vss 5f ; wire-load estimate: bleed PMOS drain to the core's csp port, ~50 um
Cw_csn csn vss 5f ; wire-load estimate: as csp
Cw_sp sp vss 5f ; wire-load estimate: the core's sp port to the tail and the bypass MIM, ~50 um
Cw_sn sn vss 5f ; wire-load estimate: as sp
Cw_ifp ifp vss 10f ; wire-load estimate: the core's ifp port to RL, the filter and the follower, ~100 um
Cw_ifn ifn vss 10f ; wire-load estimate: as ifp

.ends gilbert_cell
