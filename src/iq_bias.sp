* iq_bias
.subckt iq_bias ibias ibias_i ibias_q vbd vdd vss

* REFERENCE
XMr ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=80 L=4 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38 ; the IBIAS pin's 100 uA; L=4 holds the 1/10 copy within 3% over VDS
XMn1 pd ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 1/10: 10 uA
XMpd pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; LVT: XMn1 keeps a VDS of 0.68 V at ss_cold, 1.62 V
XCpd pd vdd sky130_fd_pr__cap_mim_m3_1 W=22 L=22 ; ~1 pF: the 10 kohm diode's noise kept off the copies

* CHANNEL COPIES
XMpi ibias_i pd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=160 L=4 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18 ; 10 x: 100 uA; 640 um2 for a copy-to-copy sigma of 0.25%
XMpq ibias_q pd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=160 L=4 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18 ; VSD - VSDsat 0.33 V at 1.62 V

* VDD / 2
XRd1 vdd vref vss sky130_fd_pr__res_high_po W=0.35 L=190 ; ~186 kohm each: 5 uA
XRd2 vref vss vss sky130_fd_pr__res_high_po W=0.35 L=190
XCvr vref vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 ; ~0.2 pF: the dividers' noise off the reference, 19 ns with their 93 kohm

* AMPLIFIER
XMt tl ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1/20: 5 uA
XMa oa x tl vss sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; holds x at vref; LVT near weak inversion: tl 0.07 V over the tail's VDSAT at 125 C, 1.62 V
XMb vg vref tl vss sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMla oa oa vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; LVT as the driven PMOS, so oa sits near vg
XMlb vg oa vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCc vg vdd sky130_fd_pr__cap_mim_m3_1 W=10 L=10 ; ~0.2 pF: the loop's dominant pole

* UNIT CURRENT
XMf x vg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1/4 of XMf2, L=2 for the copy's match
XRv x vss vss sky130_fd_pr__res_high_po W=0.69 L=150 ; ~70 kohm: VDD/2 over it, 12.6 uA at tt, so I x R of the CML blocks holds over the resistor corners
XMf2 vbd vg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 4 x: 50 uA
XMu vbd vbd vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the unit of every LO tail
XCvbd vbd vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 ; ~1 pF: the tails' drains kick vbd at 2 x LO

.ends iq_bias
