* rectifier_path: gain stage, full-wave detector and output RC; `rectifier` places it
* twice (signal path and replica), identical by construction.
.subckt rectifier_path ga gb ba bb out vbn ten tenb vdd vss
* INPUT BIAS
* bias resistors: 5.5 kohm (plus the feed switch) with the 8.2 pF input MIM and the
* gate capacitance: high-pass at 2.9 MHz (2.0..3.9 MHz over the corners); no gate
* current, so each gate sits exactly at its feed
XRba fa ga vss sky130_fd_pr__res_high_po W=1 L=15.65
XRbb fb gb vss sky130_fd_pr__res_high_po W=1 L=15.65
* feed switches, transmission gates on while ten is high (no DC current; their
* on-resistance adds to the 5.5 kohm): with ten low they open the gate-to-gate path
* through the two bias resistors -- a virtual ground for the differential IF, which
* would otherwise load each IF pin like 8.2 pF in series with 5.5 kohm (2.7 pF at
* 5 MHz)
XTna ba ten fa vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTpa ba tenb fa vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTnb bb ten fb vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTpb bb tenb fb vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* GAIN STAGE (gain 6.5 from the gates at 20 MHz, 5.9..8.7 over the corners: 78 uA into
* 8.25 kohm rather than half the current into twice the load, the same gain and drop with
* twice the bandwidth that the large matched pair and followers need)
* input pair: 256 um^2 each (sigma Vt 0.21 mV a device, 0.30 mV a pair: the gain
* stage's offset, which in the replica moves out - thr 2.6 mV per mV, 0.20 dB of tone);
* W/L = 256 puts 39 uA in weak inversion; L = 1 keeps the Miller part of the gate
* capacitance down for the area (the MIMs are sized to the rest)
XM1 da ga t vss sky130_fd_pr__nfet_01v8 W=256 L=1 nf=32 ad=37.12 as=39.44 pd=265.28 ps=281.86
XM2 db gb t vss sky130_fd_pr__nfet_01v8 W=256 L=1 nf=32 ad=37.12 as=39.44 pd=265.28 ps=281.86
* tail sink: 78 uA from vbn; 1152 um^2 because a tail mismatch between the two paths
* moves the output common mode, which the detector passes on (1.3 mV of out per mV of
* its Vt; 0.05 dB of tone for the two)
XMt tx vbn vss vss sky130_fd_pr__nfet_01v8 W=72 L=16 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9
* tail switch, on while ten is high (18 mV at 78 uA): in the drain, so it does not
* degenerate the mirror; VDS - VDSAT of the sink stays >= 0.13 V at ss_hot
XSt t ten tx vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tail-node pull-up, on while ten is low: the pair's sources at VDD keep its channel off
* whatever the floating gates do (no current: the tail switch is open)
XPt t ten vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* loads: 8.25 kohm, 0.32 V drop at tt -- as much as the output range at ss_cold allows
* (out >= 0.6 V); W=6 (906 um^2, sigma 0.07 %) because the drop reaches out one to one
XRa vdd da vss sky130_fd_pr__res_high_po W=6 L=151
XRb vdd db vss sky130_fd_pr__res_high_po W=6 L=151
* DETECTOR (ds follows the higher output: the output common mode plus |v|/2, a mean
* detector with no capacitor on ds, so its law is the same for the replica's DC input
* as for the signal's sine)
* detector followers: LVT, for out >= 0.6 V at ss_cold; 64 um^2 each (sigma Vt
* 0.68 mV: the replica's conducting follower is 0.81 mV of out per mV of its Vt, each
* of the signal path's 0.44); their gate capacitance, not bootstrapped in weak
* inversion, is most of the outputs' load, so they grow only with the bandwidth
XD1 dd da ds vss sky130_fd_pr__nfet_01v8_lvt W=64 L=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XD2 dd db ds vss sky130_fd_pr__nfet_01v8_lvt W=64 L=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* follower supply switch (on while ten is high, 7 mV) and ds pull-down (on while ten is
* low): with ten low ds and out rest at VSS, and when ten rises the followers charge
* the output RC at once rather than the 8 uA sink slewing it down from near VDD
XPs dd tenb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNs ds tenb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* detector sink: 8 uA (slews ds at 98 V/us against the signal's 25 V/us at 0 dB);
* 32 um^2; its switch in the drain as for the tail
XMd dx vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSd ds ten dx vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* OUTPUT RC
* 15 kohm + 1 pF, twice (two poles cut the 40 MHz ripple 2.4x better than
* one pole of the same settling); out and thr so have equal 30 kohm sources
XRf1 ds f1 vss sky130_fd_pr__res_high_po W=1 L=44.94
XCf1 f1 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XRf2 f1 out vss sky130_fd_pr__res_high_po W=1 L=44.94
XCf2 out vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
.ends rectifier_path

* rectifier: signal path and replica, the divider that biases both, the bias-absent clamp
.subckt rectifier inp inn out thr ten vbn vdd vss
Xinv ten vss vss vdd vdd tenb sky130_fd_sc_hd__inv_2 ; tenb for the switches' PMOS
* DIVIDER (only while ten is high): VDD - header - Rtop - RP - Rr - VB - Rr - RN - Rbot -
* footer - VSS, with a 30 uA sink at RN. The string current is (VDD + Is*Rbot)/Rtot; with
* Is*Rbot = 1.2 V the reference Vref = 2*Rr*I is 60 % a VDD ratio and 40 % a bias
* current times a resistor, which move oppositely at the ss and ff corners: the
* threshold stays within 0..+0.34 dB of tt over the corners.
* divider header (on while ten is high; 27 mV at 65 uA, inside the VDD-ratio part)
Xmh dtop tenb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Rtop 5.6 kohm: puts VB at 1.40 V at tt (1.22 V at ss_hot), so the tail sinks keep
* VDS - VDSAT >= 0.13 V at every corner
XRt dtop rp vss sky130_fd_pr__res_high_po W=1 L=16.07
* Rr 106 ohm each: 2 x 106 ohm x 64.7 uA = Vref 13.7 mV at tt; W=8 so that its contact
* heads (6.3 %/sqrt(W) a head, 40 % of its value) keep Vref's mismatch to 0.7 %
XRr1 rp vb vss sky130_fd_pr__res_high_po W=8 L=1.32
XRr2 vb rn vss sky130_fd_pr__res_high_po W=8 L=1.32
* Rbot 39.6 kohm: Is*Rbot = 1.18 V (the 60/40 mix of Vref)
XRbo rn dbot vss sky130_fd_pr__res_high_po W=1 L=120.61
Xmf dbot ten vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reference sink Is: 30 uA, the vbn diode's W/L at L=2 for matching; switch in the drain
Xms rx vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xss rn ten rx vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* INPUT COUPLERS
* 8.2 pF (64 x 64 um, about five times the pair's 1.7 pF of gate
* capacitance, Miller included); with it and the high-pass the signal path loses 1.6 dB
* at 20 MHz (1.3..1.9 dB over the corners), which the replica does not see: Vref
* absorbs it at tt
Xcia gas inp sky130_fd_pr__cap_mim_m3_1 W=64 L=64
Xcib gbs inn sky130_fd_pr__cap_mim_m3_1 W=64 L=64
* PATHS: signal (gates AC-coupled, biased at VB) and replica (biased at RP/RN)
Xsig gas gbs vb vb out vbn ten tenb vdd vss rectifier_path
Xrep gar gbr rp rn thr vbn ten tenb vdd vss rectifier_path
* BIAS-ABSENT CLAMP (D6)
* with no bias (IBIAS missing, so vbn near 0) the unbiased
* detectors hold whatever peak the tone's feedthrough leaves, out a little above thr,
* and a dead IP read PASS (bist with IBIAS absent, SIG 01111). An inverter on vbn
* senses the bias: the detector nfet W=1 L=1 at vbn can sink about 12 uA (half the vbn
* unit's W/L), the long pfet pull-up (on while ten is high) gives about 1.5 uA, so nb
* sits near VSS whenever the bias is there and rises to VDD when vbn is under the
* nfet's threshold. nb then pulls out to VSS: every step reads 0 and the part fails.
* With the bias present the clamp is off (gate at VSS); an identical device with its
* gate at VSS on thr keeps the two inputs' loads equal. nb is held low while ten is low.
Xbdn nb vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbdp nb tenb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbdo nb tenb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclo out nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclt thr vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rectifier
