* if_buffer
.subckt if_buffer inp inn outp outn vbn vdd vss

* FOLLOWERS (LVT, each in its own p-well in deep n-well, body tied to source)
* LVT W=100 L=0.25 (5 um fingers) at 0.6 mA = 6 uA/um, gm ~10 mS. L=0.25, not
* 0.15: the short device's gds (0.54 mS at VDS ~1 V) cost 0.7 dB against the 5 kohm half
* load; at L=0.25 the follower loses 0.35 dB at 5 MHz (tt, ss_cold and ff_cold alike).
XMfp vdd inp outp outp sky130_fd_pr__nfet_01v8_lvt W=100 L=0.25 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
XMfn vdd inn outn outn sky130_fd_pr__nfet_01v8_lvt W=100 L=0.25 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38

* WELL JUNCTIONS
* p-well (= out) to deep n-well (= vdd) of each follower's isolated well, as its
* estimated capacitance until the buffer is drawn: the kit's pw2dn diode of ~20 x 12 um
* (area 240 um^2, perimeter 64 um) is 86 / 78 fF at 0.9 / 1.4 V reverse bias at tt,
* 59-98 fF over the corners (an AC run of the diode alone); the diode itself made the
* solution noisy (docs/failures.md 5).
Cjp outp vdd 85f ; estimate: p-well/deep n-well junction of Mfp
Cjn outn vdd 85f ; estimate: p-well/deep n-well junction of Mfn

* SINKS
* 24 x the vbn unit (W=48 = 24 x 2 um fingers, L=1): 0.6 mA each; L=1 for
* output resistance and matching; vdsat ~0.26 V tt / 0.34 V ss_hot under a ~0.5-0.7 V drain.
XMsp outp vbn vss vss sky130_fd_pr__nfet_01v8 W=48 L=1 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
XMsn outn vbn vss vss sky130_fd_pr__nfet_01v8 W=48 L=1 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54

.ends if_buffer
