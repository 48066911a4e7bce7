* comparator
.subckt comparator inp inm clk out ten vdd vss

* INPUT LOAD
* Keep ~1.2 pF on each input: the common mode dips as the pair's drains fall, and at 0.6 V,
* ss_cold the first evaluation after ten rises went from unresolved at 9.6 ns to 6.5 ns.
Xcin_p inp vss sky130_fd_pr__cap_mim_m3_1 W=24 L=24 ; dip 51 mV here, 65 mV at 0.16 pF
Xcin_m inm vss sky130_fd_pr__cap_mim_m3_1 W=24 L=24

* CLOCK GATING AND CLEAR PULSE
Xgate clk ten vss vss vdd vdd clkb sky130_fd_sc_hd__nand2_1 ; clkb = !(clk & ten); ten on the bottom device: no draw while ten is low
Xclki clkb vss vss vdd vdd clki sky130_fd_sc_hd__inv_4 ; drives the tail and the four precharge gates
Xdly clki vss vss vdd vdd clkd sky130_fd_sc_hd__dlygate4sd1_1 ; clear pulse ~0.25 ns at tt
Xclr clkb clkd ten vss vss vdd vdd clr sky130_fd_sc_hd__o21ai_1 ; clr = !ten | (clki & !clkd)

* STRONGARM LATCH
Xmt  tail clki vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; wide: the source sits near vss in evaluation
Xm1  x inp tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=288 nf=16 ad=41.76 as=46.98 pd=292.64 ps=329.22 ; LVT for 0.6 V in; 288 um^2: 0.45 mV sigma a pair
Xm2  y inm tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=288 nf=16 ad=41.76 as=46.98 pd=292.64 ps=329.22
Xm3  on op x vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; LVT: standard Vtn + |Vtp| nears 1.62 V at ss, -40 C
Xm4  op on y vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Xm5  on op vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; L=0.35, the kit's least; 2 x the NMOS W/L: mid-rail trip
Xm6  op on vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Xs1  on clki vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; precharge in < 1 ns
Xs2  op clki vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs3  x  clki vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; x and y too: no memory of the last decision
Xs4  y  clki vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT LATCH
* Sense on with a strong NMOS and a weak PMOS, tripping 0.06-0.15 V below the latch's
* metastable level, so that an unresolved latch never sets; kit inverters here gave 2 mV
* of offset through unequal Miller loads.
Xsn  s  on vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; trips at 0.70-0.80 V
Xsp  s  on vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; L=0.5 left a slow 1 out 2.4 ns later
Xrn  r  op vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; dummy: the same load on op as on on
Xrp  r  op vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrld r  vss vss vss vdd vdd rd sky130_fd_sc_hd__nor2_1 ; dummy: the same load on r as on s
Xlq  clr qb vss vss vdd vdd q sky130_fd_sc_hd__nor2_1 ; SR latch, clear-dominant: q = !(clr | qb)
Xlqb s q vss vss vdd vdd qb sky130_fd_sc_hd__nor2_1 ; a set during the clear acts when it ends
Xout q vss vss vdd vdd out sky130_fd_sc_hd__buf_1 ; drives the sequencer's kit buffer
.ends comparator
