* if_buffer
.subckt if_buffer inp inn outp outn vbn vdd vss

* FOLLOWERS (LVT, each in its own p-well in deep n-well, body tied to source)
XMfp vdd inp outp outp sky130_fd_pr__nfet_01v8_lvt W=100 L=0.25 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 ; 6 uA/um, gm ~10 mS; loses 0.35 dB at 5 MHz, 0.7 dB at L=0.15
XMfn vdd inn outn outn sky130_fd_pr__nfet_01v8_lvt W=100 L=0.25 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38

* WELL JUNCTIONS
* Model each isolated well's junction as a capacitor until the buffer is drawn: the kit's
* pw2dn diode itself made the solution noisy.
Cjp outp vdd 85f ; estimate: p-well/deep n-well junction of Mfp, 59-98 fF over the corners
Cjn outn vdd 85f ; estimate: p-well/deep n-well junction of Mfn

* SINKS
XMsp outp vbn vss vss sky130_fd_pr__nfet_01v8 W=48 L=1 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54 ; 24 x the vbn unit: 0.6 mA; vdsat 0.26 V, 0.34 at ss_hot
XMsn outn vbn vss vss sky130_fd_pr__nfet_01v8 W=48 L=1 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54

.ends if_buffer
