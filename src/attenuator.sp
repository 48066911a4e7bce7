* Bielt -- self-test attenuator (hand-written)
*
* attenuator: steps the 2.42 GHz self-test tone from TSTP/TSTN onto the mixer's RF port.
*   Two differential pi sections, each side a 50 ohm single-ended pi referenced to VSS
*   (100 ohm differential): section A 3 dB (in when a0 is high), section B 6 dB (in
*   when a1 is high). Each section has an nfet bypass switch (on when its control is
*   low) and, when in, shunt arms (res_high_po + nfet to VSS) and a series arm
*   (res_high_po + nfet). The series-arm switch is the same device type as the bypass,
*   so its on-resistance spread over corners makes the section slightly stronger while
*   the bypass's spread makes the through state weaker: the two cancel in the step
*   (without it the bypass and shunt Ron spreads alone move the -9 dB step by +-0.4 dB).
*   Then an nfet isolation switch per side (closed by `tone`), a res_high_po holding
*   the switch-side node at 0 V when open, and a MIM coupler (bottom plate on the
*   switch side, top plate on the RF port, which sits at VRF ~ 1.05 V DC).
*   All attenuator nodes sit at 0 V DC (the TSTP/TSTN source is at 0 V), so every
*   switch has VGS = VDD when on. R values were set by AC runs of the bench with the
*   port load of the test mode (2 x 50 ohm to VRF, 60 fF a side): they absorb the
*   switches' Ron and capacitance, and balance the step errors over the four corners.
* Ports: tstp tstn  test-tone input pins (0 V DC, 100 ohm differential source)
*        outp outn  to the mixer's RFP/RFN (AC-coupled; no DC path from them)
*        a0 a1      section controls, 0/VDD from kit buffers (high = section in)
*        tone       isolation switches, 0/VDD (high = tone reaches the RF port)
*        vdd vss    supply (only the two kit inverters' leakage, nA)
* Currents: no DC current anywhere (static CMOS inverters; resistors at 0 V);
*   off (tone low): about 59 fF on each RF pin at tt.
* Sizes: switch fingers 10 um, L = 0.15 (lowest Ron*C). Measured at tt: nfet
*   Ron*W = 761 ohm*um at VGS = 1.8 V; 0.68 fF/um of off capacitance per terminal.
.subckt attenuator tstp tstn outp outn a0 a1 tone vdd vss
* complements of the section controls for the bypass gates (static, no current)
Xi0 a0 vss vss vdd vdd a0b sky130_fd_sc_hd__inv_2
Xi1 a1 vss vss vdd vdd a1b sky130_fd_sc_hd__inv_2

* ---------------- p side ----------------
* section A, 3 dB, tstp -> mp
* bypass: 9.5 ohm; wider only adds node capacitance that costs more than its Ron
Xmbap tstp a0b mp vss sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* series arm: 10.8 ohm + 19 ohm switch = the pad's series element
Xr2ap tstp kap vss sky130_fd_pr__res_high_po W=80 L=1.36
Xmrap kap a0 mp vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* shunt arms: 262 ohm + 19 ohm switch each
Xr1a0p tstp ha0p vss sky130_fd_pr__res_high_po W=4 L=1.95
Xmsa0p ha0p a0 vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
Xr1a1p mp ha1p vss sky130_fd_pr__res_high_po W=4 L=1.95
Xmsa1p ha1p a0 vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* section B, 6 dB, mp -> op
* bypass: 9.5 ohm, as in section A
Xmbbp mp a1b op vss sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* series arm: 32 ohm + 19 ohm switch
Xr2bp mp kbp vss sky130_fd_pr__res_high_po W=24 L=1.06
Xmrbp kbp a1 op vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* shunt arms: 122 ohm + 19 ohm switch each
Xr1b0p mp hb0p vss sky130_fd_pr__res_high_po W=8 L=1.72
Xmsb0p hb0p a1 vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
Xr1b1p op hb1p vss sky130_fd_pr__res_high_po W=8 L=1.72
Xmsb1p hb1p a1 vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* isolation switch: 9.5 ohm in the port's 100 ohm loop; its off capacitance (with the
* hold resistor's) in series with the MIM is what the RF pin sees with tone low
Xmip op tone xp vss sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* hold: 10 kohm keeps xp at 0 V when open; 200x the port impedance, so no loss
Xrhp xp vss vss sky130_fd_pr__res_high_po W=1 L=29.57
* coupler: 3.2 pF (-j20 ohm at 2.42 GHz); 2 pF would cost 0.4 dB more loss
Xcp outp xp sky130_fd_pr__cap_mim_m3_1 W=40 L=40

* ---------------- n side (mirror of the p side) ----------------
Xmban tstn a0b mn vss sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
Xr2an tstn kan vss sky130_fd_pr__res_high_po W=80 L=1.36
Xmran kan a0 mn vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
Xr1a0n tstn ha0n vss sky130_fd_pr__res_high_po W=4 L=1.95
Xmsa0n ha0n a0 vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
Xr1a1n mn ha1n vss sky130_fd_pr__res_high_po W=4 L=1.95
Xmsa1n ha1n a0 vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
Xmbbn mn a1b on vss sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
Xr2bn mn kbn vss sky130_fd_pr__res_high_po W=24 L=1.06
Xmrbn kbn a1 on vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
Xr1b0n mn hb0n vss sky130_fd_pr__res_high_po W=8 L=1.72
Xmsb0n hb0n a1 vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
Xr1b1n on hb1n vss sky130_fd_pr__res_high_po W=8 L=1.72
Xmsb1n hb1n a1 vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
Xmin on tone xn vss sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
Xrhn xn vss vss sky130_fd_pr__res_high_po W=1 L=29.57
Xcn outn xn sky130_fd_pr__cap_mim_m3_1 W=40 L=40
.ends attenuator
