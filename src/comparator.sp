* comparator -- Bielt self-test comparator: StrongARM latch with a cleared output latch

*-------------------------------------------------------------------------------
* comparator inp inm clk out ten vdd vss
*
* What it does: compares inp with inm once per CLK cycle. While CLK is low the
* StrongARM is precharged (all four internal nodes at vdd, tail off, no current).
* On CLK's rising edge it evaluates; the decision sets an SR latch that was
* cleared by a short pulse at the start of the same evaluation, so out = 1 only
* when this evaluation decided inp > inm, and out = 0 for inp < inm or for a
* decision that never resolved (it cannot hold a stale 1). The latch holds the
* bit through the precharge half, so out is valid from 1-2.5 ns after CLK rises
* (3.3 ns at 0.6 V common mode at tt, 6.6 ns at ss_cold: comparator bench) until the
* next rise (the sequencer samples it at CLK's falling edge, 10 ns after the rise).
*
* Ports:
*   inp, inm  analog inputs, 0.6..1.2 V common mode (rectifier and its replica,
*             each through ~30 kohm / 1 pF); each sees an equal MIM load
*   clk       0/VDD clock from a kit buffer, 50 MHz; evaluates on the rising edge
*   out       decision, full swing 0/VDD, drives a kit buf_2 input; 1 = inp > inm
*   ten       test enable, 0/VDD from a kit buffer; low: clock gated off inside,
*             out held 0, no current (leakage only)
*   vdd, vss  1.8 V supply
*
* Currents: no static current in either state. With ten high the StrongARM
* draws its charge once per cycle (65 / 106 / 148 uA at 50 MHz at 0.6 / 0.9 / 1.2 V
* common mode, tt: docs/blocks.md); with ten low only leakage (< 1 uA).
*-------------------------------------------------------------------------------
.subckt comparator inp inm clk out ten vdd vss

* ---- input load: equal MIM on both inputs, so any kickback is common mode ----
Xcin_p inp vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9  $ ~0.16 pF, equal on both inputs
Xcin_m inm vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9  $ ~0.16 pF, same as Xcin_p

* ---- clock gating, clear pulse (kit cells) ------------------------------------
* clkb = !(clk & ten): nand2 with ten on the bottom device B, so with ten low the
* toggling clk meets an open stack and draws nothing.
Xgate clk ten vss vss vdd vdd clkb sky130_fd_sc_hd__nand2_1
Xclki clkb vss vss vdd vdd clki sky130_fd_sc_hd__inv_4      $ drives tail + 4 precharge gates
* clkd: clki delayed by one delay cell (about 0.25 ns at tt)
Xdly clki vss vss vdd vdd clkd sky130_fd_sc_hd__dlygate4sd1_1
* clear = !((clkb | clkd) & ten) = !ten | (clki & !clkd): a pulse of one delay-cell
* time after each CLK rise, and held high while ten is low
Xclr clkb clkd ten vss vss vdd vdd clr sky130_fd_sc_hd__o21ai_1

* ---- StrongARM latch -----------------------------------------------------------
* Tail switch: wide so the common source sits near vss during evaluation.
Xmt  tail clki vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* Input pair: low-Vt so a 0.6 V common mode still turns it on. W*L = 288 um^2 each
* gives sigma(dVt) = 5.46 mV*um/sqrt(288 um^2) * sqrt(2) = 0.45 mV (Pelgrom): the pair
* reaches the input one to one, and at 72 um^2 (0.91 mV) the comparator's offset was
* the largest part of the self-test threshold's mismatch spread (thr_mm). W/L = 72 as
* before, so the same current and overdrive; four times the gate capacitance, equal on
* both inputs.
Xm1  x inp tail vss sky130_fd_pr__nfet_01v8_lvt L=2 W=144 nf=8 ad=20.88 as=26.1 pd=146.32 ps=182.9
Xm2  y inm tail vss sky130_fd_pr__nfet_01v8_lvt L=2 W=144 nf=8 ad=20.88 as=26.1 pd=146.32 ps=182.9
* Cross-coupled NMOS: W=16 L=0.6 (9.6 um^2). A share of their threshold error reaches
* the input: 0.05 / 0.14 / 0.34 at 0.6 / 0.9 / 1.2 V common mode (comparator bench,
* one 10 mV shift a device), since at high common mode x and y collapse within 0.3 ns
* and these two decide; at W=4 L=0.3 that was 0.9 mV at 0.9 V, now about 0.3 mV.
Xm3  on op x vss sky130_fd_pr__nfet_01v8 L=0.6 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Xm4  op on y vss sky130_fd_pr__nfet_01v8 L=0.6 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* Cross-coupled PMOS: twice the NMOS W/L for a mid-rail trip point; L=0.3 (their share
* of the offset is near 0).
Xm5  on op vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Xm6  op on vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* Precharge switches on outputs and on the input pair drains (no memory of the
* last decision at x, y); minimum L for speed, 2 um charges each node in < 1 ns.
Xs1  on clki vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs2  op clki vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs3  x  clki vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs4  y  clki vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- output latch ----------------------------------------------------------------
* on falls when inp > inm. Each output is sensed by an identical low-threshold
* inverter (strong NMOS, weak long PMOS: trips near 0.5 V, well below the latch's
* metastable level near 0.8 V), so an unresolved evaluation, with on and op
* hanging together near 0.8 V, never sets the latch; and the sensing stage is
* not at its high-gain point there, so its Miller load cannot tip the latch.
* (Kit inverters on on/op, whose trip point is the metastable level, gave a
* 2 mV systematic offset through their unequal Miller loads.)
Xsn  s  on vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsp  s  on vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrn  r  op vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrp  r  op vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrld r  vss vss vss vdd vdd rd sky130_fd_sc_hd__nor2_1       $ dummy: same load on r as on s
* NOR SR latch, clear-dominant: q = !(clr | qb), qb = !(s | q). A set while
* the clear is still high leaves q = qb = 0 and sets q when the clear ends.
Xlq  clr qb vss vss vdd vdd q sky130_fd_sc_hd__nor2_1
Xlqb s q vss vss vdd vdd qb sky130_fd_sc_hd__nor2_1
Xout q vss vss vdd vdd out sky130_fd_sc_hd__buf_1
.ends comparator
