* gilbert_core
.subckt gilbert_core rfp rfn lop lon ifp ifn csp csn sp sn vss

* GM PAIR (each device two units, a and b, one in each half of the common centroid)
XM1a csp rfp sp vss sky130_fd_pr__nfet_01v8 W=104 L=0.15 nf=26 ad=15.08 as=16.24 pd=111.54 ps=120.12 ; 6.2 uA/um, gm/Id 16
XM1b csp rfp sp vss sky130_fd_pr__nfet_01v8 W=104 L=0.15 nf=26 ad=15.08 as=16.24 pd=111.54 ps=120.12
XM2a csn rfn sn vss sky130_fd_pr__nfet_01v8 W=104 L=0.15 nf=26 ad=15.08 as=16.24 pd=111.54 ps=120.12
XM2b csn rfn sn vss sky130_fd_pr__nfet_01v8 W=104 L=0.15 nf=26 ad=15.08 as=16.24 pd=111.54 ps=120.12

* DEGENERATION
XRdega sp rdm vss sky130_fd_pr__res_high_po W=20 L=1.75 ; ~50 ohm a side: Gm ~10 mS at DC (gilbert_cell bypasses it at the RF); no DC, split tails
XRdegb rdm sn vss sky130_fd_pr__res_high_po W=20 L=1.75

* SWITCHING QUAD
XM3a ifp lop csp vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; 6.5 uA/um at the LO crossing, near Vth: 0.15 V commutates
XM3b ifp lop csp vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM4a ifn lon csp vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM4b ifn lon csp vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM5a ifn lop csn vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM5b ifn lop csn vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM6a ifp lon csn vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM6b ifp lon csn vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* DUMMIES (each row's end fingers, etched like the inner ones)
XMDg1 vss vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDg2 vss vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDg3 vss vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDg4 vss vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDq1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDq2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDq3 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDq4 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends gilbert_core
