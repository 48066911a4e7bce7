* lo_divider
.subckt lo_divider lo2p lo2n ip in qp qn vbd vdd vss

* LO2 COUPLING
XCcp lo2p gp sky130_fd_pr__cap_mim_m3_1 W=24 L=24 ; ~1.15 pF: 78% of LO2 at the two clock gates it drives
XCcn lo2n gn sky130_fd_pr__cap_mim_m3_1 W=24 L=24
XRbp vcb gp vss sky130_fd_pr__res_high_po W=1 L=1.89 ; ~1 kohm: 1.5 ns with the coupler, >> its 29 ohm at 4.8 GHz
XRbn vcb gn vss sky130_fd_pr__res_high_po W=1 L=1.89

* CLOCK BIAS
XRv1 vdd vcb vss sky130_fd_pr__res_high_po W=1 L=29.62 ; ~10.0 over ~23.3 kohm: vcb = 0.7 VDD, 54 uA; the clock pairs' and tails' margins shared at 125 C, 1.62 V
XRv2 vcb vss vss sky130_fd_pr__res_high_po W=1 L=70.65
XMh vdd vdd vcb vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; start-up: charges the couplers from power-up, off near vcb (16 mV over it at 125 C, 1.62 V)

* MASTER (tracks while LO2P is high; I)
XMmt tm vbd vss vss sky130_fd_pr__nfet_01v8 W=60 L=0.5 nf=15 ad=9.28 as=9.28 pd=68.64 ps=68.64 ; 15 units, 0.75 mA: 0.31 V into the buffers where the unit is least
XMmc1 mt gp tm vss sky130_fd_pr__nfet_01v8 W=64 L=0.3 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 ; WL 19.2 um2: pair offset sigma ~1.3 mV (kit Vth mismatch), the quadrature's main term
XMmc2 mr gn tm vss sky130_fd_pr__nfet_01v8 W=64 L=0.3 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
XMmta in qn mt vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 ; tracks the slave, inverted; steers on 0.3 V
XMmtb ip qp mt vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XMmra in ip mr vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 ; 3/4 of the tracking pair
XMmrb ip in mr vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XRmp vdd ip vss sky130_fd_pr__res_high_po W=4 L=7.1 ; ~680 ohm: 0.51 V at 0.75 mA, CM VDD - 0.24 V at tt; W=4 for 0.5% matching
XRmn vdd in vss sky130_fd_pr__res_high_po W=4 L=7.1

* SLAVE (tracks while LO2N is high; Q)
XMst ts vbd vss vss sky130_fd_pr__nfet_01v8 W=60 L=0.5 nf=15 ad=9.28 as=9.28 pd=68.64 ps=68.64
XMsc1 st gn ts vss sky130_fd_pr__nfet_01v8 W=64 L=0.3 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
XMsc2 sr gp ts vss sky130_fd_pr__nfet_01v8 W=64 L=0.3 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
XMsta qn ip st vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XMstb qp in st vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XMsra qn qp sr vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XMsrb qp qn sr vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XRsp vdd qp vss sky130_fd_pr__res_high_po W=4 L=7.1
XRsn vdd qn vss sky130_fd_pr__res_high_po W=4 L=7.1

.ends lo_divider
