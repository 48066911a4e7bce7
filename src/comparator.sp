* comparator -- Bielt self-test comparator: StrongARM latch with a cleared output latch
.subckt comparator inp inm clk out ten vdd vss

* INPUT LOAD
Xcin_p inp vss sky130_fd_pr__cap_mim_m3_1 W=24 L=24  $ ~1.2 pF, equal on both inputs: less common-mode dip as the pair's drains fall (0.6 V, ss_cold: 65 mV at 0.16 pF, 51 mV here) while the pair runs near its threshold; the first evaluation after ten rises there went from unresolved at 9.6 ns to 6.5 ns
Xcin_m inm vss sky130_fd_pr__cap_mim_m3_1 W=24 L=24  $ same as Xcin_p

* CLOCK GATING AND CLEAR PULSE
Xgate clk ten vss vss vdd vdd clkb sky130_fd_sc_hd__nand2_1      $ clkb = !(clk & ten); ten on the bottom device B, so a low ten with clk toggling draws nothing
Xclki clkb vss vss vdd vdd clki sky130_fd_sc_hd__inv_4            $ drives the tail and the four precharge gates
Xdly clki vss vss vdd vdd clkd sky130_fd_sc_hd__dlygate4sd1_1      $ clear pulse width: one delay cell (~0.25 ns at tt) after each rise
Xclr clkb clkd ten vss vss vdd vdd clr sky130_fd_sc_hd__o21ai_1     $ clr = !ten | (clki & !clkd): a pulse at each evaluation's start, held high while ten is low

* STRONGARM LATCH
Xmt  tail clki vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ wide: the common source sits near vss during evaluation
Xm1  x inp tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=288 nf=16 ad=41.76 as=46.98 pd=292.64 ps=329.22  $ low Vt for a 0.6 V common mode; 288 um2 for sigma(dVt) 0.45 mV on the pair (Pelgrom); L=1, not 2, at the same area: 4x the current near threshold for 2x the drain capacitance (first evaluation at 0.6 V, ss_cold: 6.6 ns against 8.8 ns at W=144 L=2)
Xm2  y inm tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=288 nf=16 ad=41.76 as=46.98 pd=292.64 ps=329.22  $ same as Xm1
Xm3  on op x vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ low Vt: with standard devices Vtn + |Vtp| nears the 1.62 V supply at ss, -40 C and the latch barely regenerates; 9.6 um2 keeps its share of the offset (0.05-0.34 of its dVt) small
Xm4  op on y vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ same as Xm3
Xm5  on op vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ low Vt, as Xm3; L=0.35 is the kit's minimum for this device; twice the NMOS W/L for a mid-rail trip point
Xm6  op on vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ same as Xm5
Xs1  on clki vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ precharge on to vdd in < 1 ns
Xs2  op clki vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as Xs1, for op
Xs3  x  clki vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ precharge x too: no memory of the last decision
Xs4  y  clki vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as Xs3, for y

* OUTPUT LATCH
Xsn  s  on vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ low-trip sensing inverter: strong NMOS ...
Xsp  s  on vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ ... weak PMOS: trips at 0.70-0.80 V, 0.06-0.15 V below the latch's metastable level (0.76-0.94 V, ss_cold to ff_cold), so an unresolved latch never sets; L=0.5 (0.61 V at ss_cold) left a slow 1 at 0.6 V common mode out 2.4 ns later; kit inverters here gave 2 mV of offset through unequal Miller loads
Xrn  r  op vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ dummy: the same load on op as on on
Xrp  r  op vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ dummy, as Xsp
Xrld r  vss vss vss vdd vdd rd sky130_fd_sc_hd__nor2_1     $ dummy: the same load on r as on s
Xlq  clr qb vss vss vdd vdd q sky130_fd_sc_hd__nor2_1      $ NOR SR latch, clear-dominant: q = !(clr | qb)
Xlqb s q vss vss vdd vdd qb sky130_fd_sc_hd__nor2_1        $ qb = !(s | q); a set during the clear takes effect when it ends
Xout q vss vss vdd vdd out sky130_fd_sc_hd__buf_1          $ drives the sequencer's kit buffer
.ends comparator
