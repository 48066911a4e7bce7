* gilbert_core (drawn: layout/gilbert_core.tcl; every device two equal units, a and b,
* one in each mirrored half of the common centroid)
.subckt gilbert_core rfp rfn lop lon ifp ifn csp csn sp sn vss

* GM PAIR
* W=2x104 (4 um fingers) L=0.15 at 1.29 mA = 6.2 uA/um, gm/Id ~16, gm ~20.6 mS,
* Vgs ~0.79 V with the source at 0.35 V: wide enough that VRF ~1.14 V leaves the tails
* 0.3 V and more; narrower would raise VRF, wider would load csp (its drain already
* brings ~0.11 pF of the ~0.23 pF there).
XM1a csp rfp sp vss sky130_fd_pr__nfet_01v8 W=104 L=0.15 nf=26 ad=15.08 as=16.24 pd=111.54 ps=120.12
XM1b csp rfp sp vss sky130_fd_pr__nfet_01v8 W=104 L=0.15 nf=26 ad=15.08 as=16.24 pd=111.54 ps=120.12
XM2a csn rfn sn vss sky130_fd_pr__nfet_01v8 W=104 L=0.15 nf=26 ad=15.08 as=16.24 pd=111.54 ps=120.12
XM2b csn rfn sn vss sky130_fd_pr__nfet_01v8 W=104 L=0.15 nf=26 ad=15.08 as=16.24 pd=111.54 ps=120.12

* DEGENERATION
* Rdeg = 2 x 50 ohm between sp and sn (Rdeg/2 = 50 ohm a side, so
* Gm = 1/(1/gm + Rdeg/2) ~ 10 mS); W=20 L=1.75 res_high_po ~50 ohm each, the mid point rdm
* is the differential virtual ground. No DC flows (each side has its own tail).
XRdega sp rdm vss sky130_fd_pr__res_high_po W=20 L=1.75
XRdegb rdm sn vss sky130_fd_pr__res_high_po W=20 L=1.75

* SWITCHING QUAD
* LVT: each device W=2x20 (5 um fingers) L=0.15; at the LO crossing
* 0.21 mA a device = 5.2 uA/um, Vgs ~0.71 V against Vth ~0.68 V (source at 0.86 V):
* moderate inversion near threshold, so the +-0.15 V a side LO commutates (0.89 of a hard
* switch); short L keeps its gate and source caps small. 2x12 and 2x30 gave the same gain.
XM3a ifp lop csp vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM3b ifp lop csp vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM4a ifn lon csp vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM4b ifn lon csp vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM5a ifn lop csn vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM5b ifn lop csn vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM6a ifp lon csn vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM6b ifp lon csn vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* DUMMIES
* All terminals on vss: one finger at each end of the Gm row and of the quad row
* in each half (edge fingers etched like the inner ones).
XMDg1 vss vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDg2 vss vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDg3 vss vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDg4 vss vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDq1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDq2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDq3 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDq4 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends gilbert_core
