* rectifier_path
.subckt rectifier_path ga gb ba bb out vbn ten tenb vdd vss
* INPUT BIAS
XRba fa ga vss sky130_fd_pr__res_high_po W=1 L=15.65 ; 5.5 kohm with the 8.2 pF coupler: high-pass 2.9 MHz
XRbb fb gb vss sky130_fd_pr__res_high_po W=1 L=15.65
* Open the feed switches while ten is low: the gate-to-gate path through the two bias
* resistors is a virtual ground for the differential IF, 2.7 pF on each IF pin at 5 MHz.
XTna ba ten fa vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTpa ba tenb fa vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTnb bb ten fb vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTpb bb tenb fb vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* GAIN STAGE
XM1 da ga t vss sky130_fd_pr__nfet_01v8 W=256 L=1 nf=32 ad=37.12 as=39.44 pd=265.28 ps=281.86 ; 256 um^2: 0.30 mV sigma a pair; 39 uA, weak inversion
XM2 db gb t vss sky130_fd_pr__nfet_01v8 W=256 L=1 nf=32 ad=37.12 as=39.44 pd=265.28 ps=281.86
XMt tx vbn vss vss sky130_fd_pr__nfet_01v8 W=72 L=16 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9 ; 78 uA; 1152 um^2: its Vt moves out's common mode
XSt t ten tx vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 18 mV, in the drain: no degeneration of the mirror
XPt t ten vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sources at VDD while ten is low: the pair off
XRa vdd da vss sky130_fd_pr__res_high_po W=6 L=151 ; 8.25 kohm, 0.32 V: out >= 0.6 V at ss_cold; W=6 for matching
XRb vdd db vss sky130_fd_pr__res_high_po W=6 L=151
* DETECTOR (a mean detector: ds follows the higher output, no capacitor on ds)
XD1 dd da ds vss sky130_fd_pr__nfet_01v8_lvt W=64 L=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 ; LVT for out >= 0.6 V at ss_cold; 64 um^2
XD2 dd db ds vss sky130_fd_pr__nfet_01v8_lvt W=64 L=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* Pull ds to VSS while ten is low, so that when ten rises the followers charge the output
* RC at once instead of the 8 uA sink slewing it down from near VDD.
XPs dd tenb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; follower supply switch, 7 mV
XNs ds tenb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd dx vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 8 uA: ds slews 98 V/us against the signal's 25
XSd ds ten dx vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; in the drain, as the tail's
* OUTPUT RC (two poles cut the 40 MHz ripple 2.4 x better than one of the same settling)
XRf1 ds f1 vss sky130_fd_pr__res_high_po W=1 L=44.94 ; 15 kohm: out and thr see equal 30 kohm sources
XCf1 f1 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 ; 1 pF
XRf2 f1 out vss sky130_fd_pr__res_high_po W=1 L=44.94
XCf2 out vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
.ends rectifier_path
