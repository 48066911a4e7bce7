* rectifier
.include src/rectifier_path.sp

.subckt rectifier inp inn out thr ten vbn vdd vss
Xinv ten vss vss vdd vdd tenb sky130_fd_sc_hd__inv_2 ; tenb for the switches' PMOS

* DIVIDER (on while ten is high; a 30 uA sink at rn)
* Keep Is*Rbot near 1.2 V: Vref is then 60 % a VDD ratio and 40 % a current times a
* resistor, which move oppositely at ss and ff, and the threshold stays within 0..+0.34 dB.
Xmh dtop tenb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; header, 27 mV at 65 uA
XRt dtop rp vss sky130_fd_pr__res_high_po W=1 L=16.07 ; 5.6 kohm: VB 1.40 V, 1.22 at ss_hot; the tails keep 0.13 V
XRr1 rp vb vss sky130_fd_pr__res_high_po W=8 L=1.32 ; 106 ohm: Vref 13.7 mV at tt; W=8 for the heads' mismatch, 0.7 %
XRr2 vb rn vss sky130_fd_pr__res_high_po W=8 L=1.32
XRbo rn dbot vss sky130_fd_pr__res_high_po W=1 L=120.61 ; 39.6 kohm: Is*Rbot 1.18 V
Xmf dbot ten vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; footer
Xms rx vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; Is 30 uA: the vbn diode's W/L at L=2
Xss rn ten rx vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; in the drain
* INPUT COUPLERS
Xcia gas inp sky130_fd_pr__cap_mim_m3_1 W=64 L=64 ; 8.2 pF, ~5 x the gates' 1.7 pF: 1.6 dB at 20 MHz, in Vref at tt
Xcib gbs inn sky130_fd_pr__cap_mim_m3_1 W=64 L=64
* PATHS (signal: gates AC-coupled, biased at VB; replica: biased at rp and rn)
Xsig gas gbs vb vb out vbn ten tenb vdd vss rectifier_path
Xrep gar gbr rp rn thr vbn ten tenb vdd vss rectifier_path
* BIAS-ABSENT CLAMP
* Pull out to VSS when vbn is missing: the unbiased detectors hold the tone's feedthrough
* peak, out a little above thr, and a dead IP read PASS.
Xbdn nb vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; senses vbn: ~12 uA against the pull-up's 1.5
Xbdp nb tenb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; ~1.5 uA pull-up while ten is high
Xbdo nb tenb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nb low while ten is low
Xclo out nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; the clamp, off with the bias present
Xclt thr vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; dummy: the same load on thr
.ends rectifier
