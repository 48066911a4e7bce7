* Bielt -- self-test rectifier with its replica (hand-written)
*
* rectifier_path: one gain stage, full-wave detector and output RC. `rectifier` places
*   it twice (signal path and replica), so the two are identical by construction.
*   Gain stage: NMOS pair M1/M2 (256/1, weak inversion, gm/ID ~ 23 /V at 39 uA) with
*   res_high_po loads to VDD (8.25 kohm) and a tail mirrored from vbn (78 uA): gain
*   6.5 from the gates at 20 MHz (5.9..8.7 over the corners), 7.1 at 1 MHz (the
*   outputs' pole near 50 MHz). 78 uA into 8.25 kohm rather than half the current into
*   twice the load: the same gain and drop with twice the bandwidth, which the large
*   (matched) pair and followers need.
*   Detector: LVT source followers D1/D2 on the stage's outputs with a common source
*   node ds and an 8 uA sink: ds follows the higher output, i.e. the output common mode
*   plus |v|/2 once the swing passes a few nUT. Full wave, and no capacitor on ds, so it
*   averages (a mean detector): its law is the same for the replica's DC input as for
*   the signal path's sine, which is what lets the replica stand for the threshold.
*   Output: two RC sections (15 kohm + 1 pF each, tau 15 ns each, 30 kohm in all),
*   ds to out; 40 MHz ripple +-0.9 mV at the threshold tone.
*   Matching (tt, the law's slope at the threshold tone is 3.9 mV of out - thr per dB
*   of tone): the replica's pair, its conducting follower and the signal path's two
*   followers set the spread; with the sizes below the block's own sigma is 1.1 mV at
*   out - thr, 0.29 dB of tone (replica pair 0.20, followers 0.18, the rest 0.12 dB).
*   Switches (all identical in both paths): with ten low the tail, detector sink and
*   follower supply are open, ds is held at VSS, the tail node at VDD and the gate feeds
*   are open, so nothing draws current and the gates float.
*   Start-up: when ten rises the divider (4.9 kohm at VB) charges the signal gates'
*   2 x 10 pF through the bias resistors, tau about 150 ns: at the threshold tone
*   out - thr is 6.3 mV low 240 ns after ten, 1.4 mV low 440-540 ns after, 0.3 mV low
*   700 ns after and within 0.1 mV after 1 us.
* Ports: ga gb    gain-stage gates      ba bb  their bias feeds (VB, or RP/RN)
*        out      filtered detector output
*        vbn      bias contract (gate of a 2/1 diode nfet carrying 25 uA)
*        ten tenb test enable (high = on) and its complement
*        vdd vss  supply
* Currents (tt, ten high): tail 78 uA, detector 8 uA; ten low: leakage only.
.subckt rectifier_path ga gb ba bb out vbn ten tenb vdd vss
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
* output RC: 15 kohm + 1 pF, twice (two poles cut the 40 MHz ripple 2.4x better than
* one pole of the same settling); out and thr so have equal 30 kohm sources
XRf1 ds f1 vss sky130_fd_pr__res_high_po W=1 L=44.94
XCf1 f1 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XRf2 f1 out vss sky130_fd_pr__res_high_po W=1 L=44.94
XCf2 out vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
.ends rectifier_path

* rectifier: turns the 20 MHz IF amplitude at IFP/IFN into a DC level `out`, and makes
*   the comparator's threshold `thr` from an identical replica path driven by a DC
*   differential reference, so gain, detector law and temperature act alike on both.
*   Inputs: 8.2 pF MIMs (top plate on the gate side) onto the signal path's gates,
*   biased at VB through 5.5 kohm (2.9 MHz high-pass: the IF's DC and its +-45 mV
*   offset never reach the gates). The replica's gates are biased at RP/RN either side
*   of VB, through the same resistors.
*   Divider (only while ten is high): VDD - PMOS header - Rtop - RP - Rr - VB - Rr - RN -
*   Rbot - NMOS footer - VSS, with a 30 uA sink (a vbn copy) at RN. The string current
*   is (VDD + Is*Rbot)/Rtot; with Is*Rbot = 1.2 V the reference Vref = 2*Rr*I is 60 % a
*   VDD ratio and 40 % a bias current times a resistor. At the ss corners (low VDD,
*   high R) and at ff (high VDD, low R) the two parts move oppositely, and with the
*   detector law's own drift the threshold stays within 0..+0.34 dB of tt over the
*   corners. Vref = 13.7 mV at tt puts out == thr at a 26.1 mV peak differential sine
*   at IFP-IFN, the self-test's target: 5 dB of tone below the -3 dB step.
* Ports: inp inn  from IFP/IFN (follower outputs, DC 0.5-0.9 V)
*        out      signal level to the comparator (0.64..1.10 V tone off, over corners)
*        thr      threshold level to the comparator (same 30 kohm source as out)
*        ten      test enable, 0/VDD from a kit buffer (high = on)
*        vbn      bias contract: gate of a diode nfet 2/1 carrying 25 uA
*        vdd vss  supply
* Currents (tt, ten high): 2 x (78 + 8) uA in the paths and 65 uA in the divider (its
*   30 uA sink included), and 0.6..1.9 uA in the bias-absent clamp's sensing inverter:
*   236 uA from VDD (223..253 uA over the corners; the inverter's share was added after
*   those runs). With ten low: leakage only (< 25 nA at ss_hot).
*   With no bias (vbn at 0) and ten high, out is clamped to VSS and thr rises to
*   1.3..1.6 V (op at each corner): every decision reads 0.
* Inputs with ten low: 0.47 pF each (MIMs in series with the floating gates). With ten
*   high: 1.47 pF each at 20 MHz, and the bias resistors' share takes 0.11 dB of the IF
*   from a 100 ohm a side source.
.subckt rectifier inp inn out thr ten vbn vdd vss
Xinv ten vss vss vdd vdd tenb sky130_fd_sc_hd__inv_2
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
* input couplers: 8.2 pF (64 x 64 um, about five times the pair's 1.7 pF of gate
* capacitance, Miller included); with it and the high-pass the signal path loses 1.6 dB
* at 20 MHz (1.3..1.9 dB over the corners), which the replica does not see: Vref
* absorbs it at tt
Xcia gas inp sky130_fd_pr__cap_mim_m3_1 W=64 L=64
Xcib gbs inn sky130_fd_pr__cap_mim_m3_1 W=64 L=64
* signal path (gates AC-coupled, biased at VB) and replica (biased at RP/RN)
Xsig gas gbs vb vb out vbn ten tenb vdd vss rectifier_path
Xrep gar gbr rp rn thr vbn ten tenb vdd vss rectifier_path
* bias-absent clamp (D6): with no bias (IBIAS missing, so vbn near 0) the unbiased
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
