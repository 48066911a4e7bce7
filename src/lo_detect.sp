* lo_detect
.subckt lo_detect lo2p lo2n ten lo_ok vdd vss
Xinv ten vss vss vdd vdd tenb sky130_fd_sc_hd__inv_1 ; tenb for the switches and the output gate

* THRESHOLD
Xmh ctop tenb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; header, 30 mV at 18 uA
XRs ctop d vss sky130_fd_pr__res_high_po W=1 L=161 ; ~53 kohm: 18 uA at tt, 10 into the diode and 8 into the chain
Xmdd d d vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 6-14 uA at W/L 1, near its zero temperature coefficient: d 0.79-0.89 V at the corners
XR1 d vb vss sky130_fd_pr__res_high_po W=1 L=15.5 ; ~5.4 kohm: d - vb = Voff, 43 mV at tt (40-46): trip ~0.25 Vpp at 4.8 GHz
XR2 vb rn vss sky130_fd_pr__res_high_po W=1 L=15.5 ; equal to XR1: vb - rn = Voff, the replica's gates at vb +/- Voff
XRb rn vss vss sky130_fd_pr__res_high_po W=1 L=290 ; ~95 kohm: vb 0.80 V at tt (0.75 to 0.84), 8 uA

* BIAS
Xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the unit, 6 uA at tt (3.5 at ss_cold)
XRr pb rf vss sky130_fd_pr__res_high_po W=0.35 L=100 ; ~98 kohm
Xmrf rf ten vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; footer
Xmpu pb ten vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pb at VDD while ten is low: the PMOS copies off
Xmpn nb pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1 unit into nb
Xmnb nb nb vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; wide: the sinks keep 0.15 V over VDSAT at ss_cold
Xmnd nb tenb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nb at VSS while ten is low

* INPUT COUPLERS
XCa lo2p ga sky130_fd_pr__cap_mim_m3_1 W=10 L=10 ; ~0.2 pF: 92% of LO2 at the gates
XCb lo2n gb sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XRga vb ga vss sky130_fd_pr__res_high_po W=0.35 L=10 ; ~10 kohm: >> the coupler's 0.17 kohm at 4.7 GHz; ga at vb 80 ns after ten rises
XRgb vb gb vss sky130_fd_pr__res_high_po W=0.35 L=10

* DETECTORS
XM1a vdd ga s1 vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 ; L=0.15 to follow 5 GHz; 2.4 um^2 each for matching at 15 fF a pin; LVT: s1 0.21 V at ss_cold
XM1b vdd gb s1 vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XM2a vdd d s2 vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 ; replica: the same devices and current
XM2b vdd rn s2 vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XMs1 s1 nb vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 1 unit a pair
XMs2 s2 nb vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XC1 s1 vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 ; ~0.2 pF: 2 x LO2 ripple under 2 mV pp
XC2 s2 vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 ; the same on the replica: both settle alike
Xmd1 s1 tenb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; both start from VSS when ten rises
Xmd2 s2 tenb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* COMPARATOR
Xmt ct pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 2 units, 12 uA at tt; 0.09 V over VDSAT at ss_cold
Xmpa da s1 ct vdd sky130_fd_pr__pfet_01v8 W=32 L=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; standard Vt: ~2 mV sigma a pair at 32 um^2 (LVT: 4.5 mV); ct 1.40 V at ss_cold
Xmpb2 o1 s2 ct vdd sky130_fd_pr__pfet_01v8 W=32 L=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
Xmla da da vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; LVT: da 0.53-0.61 V leaves the pair 0.8 V
Xmlb o1 da vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmo1 o1 tenb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; o1 at VSS while ten is low
Xm2n o2 o1 vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 x the load's W/L for 2 units: no systematic offset; small, so o1 moves fast
Xm2p o2 pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 2 units
Xmo2 o2 ten vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; o2 at VDD while ten is low
Xout o2 tenb vss vss vdd vdd lo_ok sky130_fd_sc_hd__nor2_1 ; lo_ok = ten & !o2: full swing, 0 while ten is low
.ends lo_detect
