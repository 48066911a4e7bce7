* Bielt -- self-test rectifier with its replica (hand-written)
*
* rectifier_path: one gain stage, full-wave detector and output RC. `rectifier` places
*   it twice (signal path and replica), so the two are identical by construction.
*   Gain stage: NMOS pair M1/M2 (64/1, weak inversion, gm/ID ~ 22 /V at 19 uA) with
*   res_high_po loads to VDD (16.5 kohm) and a tail mirrored from vbn (38 uA): gain
*   6.2 from the gates at 20 MHz (5.8..8.2 over the corners).
*   Detector: LVT source followers D1/D2 on the stage's outputs with a common source
*   node ds and an 8 uA sink: ds follows the higher output, i.e. the output common mode
*   plus |v|/2 once the swing passes a few nUT. Full wave, and no capacitor on ds, so it
*   averages (a mean detector): its law is the same for the replica's DC input as for
*   the signal path's sine, which is what lets the replica stand for the threshold.
*   Output: two RC sections (15 kohm + 1 pF each, tau 15 ns each, 30 kohm in all),
*   ds to out; 40 MHz ripple +-1.5 mV at the threshold tone.
*   Switches (all identical in both paths): with ten low the tail, detector sink and
*   follower supply are open, ds is held at VSS, the tail node at VDD and the gate feeds
*   are open, so nothing draws current and the gates float.
* Ports: ga gb    gain-stage gates      ba bb  their bias feeds (VB, or RP/RN)
*        out      filtered detector output
*        vbn      bias contract (gate of a 2/1 diode nfet carrying 25 uA)
*        ten tenb test enable (high = on) and its complement
*        vdd vss  supply
* Currents (tt, ten high): tail 38 uA, detector 8 uA; ten low: leakage only.
.subckt rectifier_path ga gb ba bb out vbn ten tenb vdd vss
* bias resistors: 23.5 kohm (plus the feed switch) with the 2.05 pF input MIM and the
* gate capacitance: high-pass at 2.9 MHz (2.2..3.9 MHz over the corners); no gate
* current, so each gate sits exactly at its feed
XRba fa ga vss sky130_fd_pr__res_high_po W=1 L=71.07
XRbb fb gb vss sky130_fd_pr__res_high_po W=1 L=71.07
* feed switches, transmission gates on while ten is high (no DC current; a few kohm in
* series with the 23.5 kohm): with ten low they open the gate-to-gate path through the
* two bias resistors -- a virtual ground for the differential IF, which would otherwise
* load each IF pin like 2 pF in series with 23.5 kohm (0.65 pF at 5 MHz)
XTna ba ten fa vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTpa ba tenb fa vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTnb bb ten fb vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTpb bb tenb fb vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* input pair: 64 um^2 each (sigma Vt 0.42 mV a device, 0.59 mV a pair: the gain
* stage's offset, 0.24 dB of tone in the replica); W/L = 64 puts 19 uA in weak
* inversion; L = 1 keeps the gate capacitance (and so the MIM division) small
XM1 da ga t vss sky130_fd_pr__nfet_01v8 W=64 L=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XM2 db gb t vss sky130_fd_pr__nfet_01v8 W=64 L=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* tail sink: 38 uA from vbn; 144 um^2 because a tail mismatch between the two paths
* moves the output common mode, which the detector passes on one to one
XMt tx vbn vss vss sky130_fd_pr__nfet_01v8 W=18 L=8 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
* tail switch, on while ten is high (18 mV at 38 uA): in the drain, so it does not
* degenerate the mirror; VDS - VDSAT of the sink stays >= 0.11 V at ss_hot
XSt t ten tx vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail-node pull-up, on while ten is low: the pair's sources at VDD keep its channel off
* whatever the floating gates do (no current: the tail switch is open)
XPt t ten vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* loads: 16.5 kohm, 0.32 V drop at tt -- as much as the output range at ss_cold allows
* (out >= 0.6 V); W=2 (200 um^2, sigma 0.15 %) because the drop reaches out one to one
XRa vdd da vss sky130_fd_pr__res_high_po W=2 L=100.25
XRb vdd db vss sky130_fd_pr__res_high_po W=2 L=100.25
* detector followers: LVT, for out >= 0.6 V at ss_cold; 32 um^2 each (the replica's
* conducting follower is 0.85 mV of out per mV of its Vt)
XD1 dd da ds vss sky130_fd_pr__nfet_01v8_lvt W=32 L=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XD2 dd db ds vss sky130_fd_pr__nfet_01v8_lvt W=32 L=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* follower supply switch (on while ten is high, 7 mV) and ds pull-down (on while ten is
* low): with ten low ds and out rest at VSS, and when ten rises the followers charge
* the output RC at once rather than the 8 uA sink slewing it down from near VDD
XPs dd tenb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNs ds tenb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* detector sink: 8 uA (slews ds at > 100 V/us against the signal's 25 V/us at 0 dB);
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
*   Inputs: 2.05 pF MIMs (top plate on the gate side) onto the signal path's gates,
*   biased at VB through 23.5 kohm (2.9 MHz high-pass: the IF's DC and its +-45 mV
*   offset never reach the gates). The replica's gates are biased at RP/RN either side
*   of VB, through the same resistors.
*   Divider (only while ten is high): VDD - PMOS header - Rtop - RP - Rr - VB - Rr - RN -
*   Rbot - NMOS footer - VSS, with a 30 uA sink (a vbn copy) at RN. The string current
*   is (VDD + Is*Rbot)/Rtot; with Is*Rbot = 1.2 V the reference Vref = 2*Rr*I is 60 % a
*   VDD ratio and 40 % a bias current times a resistor. At the ss corners (low VDD,
*   high R) and at ff (high VDD, low R) the two parts move oppositely, and with the
*   detector law's own drift the threshold stays within -0.27..+0.32 dB of tt over the
*   corners. Vref = 20.9 mV at tt puts out == thr at a 40 mV peak differential sine.
* Ports: inp inn  from IFP/IFN (follower outputs, DC 0.5-0.9 V)
*        out      signal level to the comparator (0.63..1.08 V tone off, over corners)
*        thr      threshold level to the comparator (same 30 kohm source as out)
*        ten      test enable, 0/VDD from a kit buffer (high = on)
*        vbn      bias contract: gate of a diode nfet 2/1 carrying 25 uA
*        vdd vss  supply
* Currents (tt, ten high): 2 x (38 + 8) uA in the paths and 64 uA in the divider (its
*   30 uA sink included): 158 uA from VDD (146..172 uA over the corners). With ten
*   low: leakage only (< 20 nA at ss_hot).
* Inputs with ten low: 0.13 pF each (MIMs in series with the floating gates).
.subckt rectifier inp inn out thr ten vbn vdd vss
Xinv ten vss vss vdd vdd tenb sky130_fd_sc_hd__inv_2
* divider header (on while ten is high; 27 mV at 64 uA, inside the VDD-ratio part)
Xmh dtop tenb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Rtop 5.6 kohm: puts VB at 1.40 V at tt (1.21 V at ss_hot), so the tail sinks keep
* VDS - VDSAT >= 0.11 V at every corner
XRt dtop rp vss sky130_fd_pr__res_high_po W=1 L=16.07
* Rr 162 ohm each: 2 x 162 ohm x 64.5 uA = Vref 20.9 mV at tt
XRr1 rp vb vss sky130_fd_pr__res_high_po W=4 L=0.72
XRr2 vb rn vss sky130_fd_pr__res_high_po W=4 L=0.72
* Rbot 39.6 kohm: Is*Rbot = 1.2 V (the 60/40 mix of Vref)
XRbo rn dbot vss sky130_fd_pr__res_high_po W=1 L=120.61
Xmf dbot ten vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reference sink Is: 30 uA, the vbn diode's W/L at L=2 for matching; switch in the drain
Xms rx vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xss rn ten rx vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input couplers: 2.05 pF; with the pair's gate capacitance (Miller included) and the
* high-pass the signal path loses 1.7 dB at 20 MHz (1.4..2.0 dB over the corners),
* which the replica does not see: Vref absorbs it at tt
Xcia gas inp sky130_fd_pr__cap_mim_m3_1 W=32 L=32
Xcib gbs inn sky130_fd_pr__cap_mim_m3_1 W=32 L=32
* signal path (gates AC-coupled, biased at VB) and replica (biased at RP/RN)
Xsig gas gbs vb vb out vbn ten tenb vdd vss rectifier_path
Xrep gar gbr rp rn thr vbn ten tenb vdd vss rectifier_path
.ends rectifier
