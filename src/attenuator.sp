* attenuator
.subckt attenuator tstp tstn outp outn a0 a1 tone vdd vss
* CONTROLS
Xi0 a0 vss vss vdd vdd a0b sky130_fd_sc_hd__inv_2 ; bypass gates' complements, static
Xi1 a1 vss vss vdd vdd a1b sky130_fd_sc_hd__inv_2

* P SIDE
* Match the series-arm switch to the bypass, so that their Ron spreads cancel in the step:
* the bypass and shunt spreads alone moved the -9 dB step by 0.4 dB either way.
* SECTION A, 3 dB, tstp -> mp
Xmbap tstp a0b mp vss sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; bypass 9.5 ohm; wider adds more node C than it saves Ron
Xr2ap tstp kap vss sky130_fd_pr__res_high_po W=80 L=1.36 ; series arm 10.8 ohm + 19 ohm switch
Xmrap kap a0 mp vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
Xr1a0p tstp ha0p vss sky130_fd_pr__res_high_po W=4 L=1.95 ; shunt arm 262 ohm + 19 ohm switch
Xmsa0p ha0p a0 vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
Xr1a1p mp ha1p vss sky130_fd_pr__res_high_po W=4 L=1.95
Xmsa1p ha1p a0 vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* SECTION B, 6 dB, mp -> op
Xmbbp mp a1b op vss sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; bypass 9.5 ohm
Xr2bp mp kbp vss sky130_fd_pr__res_high_po W=24 L=1.06 ; series arm 32 ohm + 19 ohm switch
Xmrbp kbp a1 op vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
Xr1b0p mp hb0p vss sky130_fd_pr__res_high_po W=8 L=1.72 ; shunt arm 122 ohm + 19 ohm switch
Xmsb0p hb0p a1 vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
Xr1b1p op hb1p vss sky130_fd_pr__res_high_po W=8 L=1.72
Xmsb1p hb1p a1 vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* ISOLATION AND COUPLER
Xmip op tone xp vss sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; 9.5 ohm in the port's 100 ohm loop
Xrhp xp vss vss sky130_fd_pr__res_high_po W=1 L=29.57 ; 10 kohm holds xp at 0 V when open, 200 x the port
Xcp outp xp sky130_fd_pr__cap_mim_m3_1 W=40 L=40 ; 3.2 pF, -j20 ohm at 2.42 GHz; 2 pF costs 0.4 dB more

* N SIDE (mirror of the p side)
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
