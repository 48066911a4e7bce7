* iq: the I/Q pair down-converting, test mode off (iq_gain, iq_gain_imbalance, iq_phase_error, iq_image_rejection, iq_supply_current)
.param ib0=100u lo2duty=0.5
.include src/bielt_iq.sp
.include benches/common/pins_iq.sp
.include benches/common/lo2_trapezoid.sp
.include benches/common/outputs_iq.sp
Xip rfp rfn lo2p lo2n ifip ifin ifqp ifqn ibias tstp tstn test_en clk rst_n pass done
+ sig0 sig1 sig2 sig3 sig4 sig5 sig6 sig7 sig8 sig9 vdd 0 bielt_iq

* RF: 2.42 GHz, -30 dBm available = 28.3 mV peak differential open-circuit, 50 ohm a side, AC-coupled
Vrfp rfps 0 SIN(0 14.142m 2.42G)
Vrfn rfns 0 SIN(0 -14.142m 2.42G)
Rrfp rfps rfpr 50
Rrfn rfns rfnr 50
Crfp rfpr rfp 100p
Crfn rfnr rfn 100p
* test tone input: its 100 ohm source, at 0 V in normal mode
Rtstp tstp 0 50
Rtstn tstn 0 50
* TEST_EN low: the sequencer idles, CLK running
Vte tes 0 0
Rte tes test_en 50
* START
* The divider's two latches start balanced at the operating point, which a simulation
* keeps; a 10 uA, 100 ps pulse into the master's output stands in for the noise that
* tips a real part.
Ikick 0 xip.xan.lip PULSE(0 10u 0 20p 20p 100p 1)

* SENSE DEVICES
* Read each drawn core's margins on copies of one Gm finger and one quad finger, driven by
* the core's node voltages: its extraction renames every finger. They take no current.
Egdi gdi 0 xip.xan.xgci.csp 0 1
Eggi ggi 0 rfp 0 1
Egsi gsi 0 xip.xan.spi 0 1
XMsgi gdi ggi gsi 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Eqdi qdi 0 xip.xan.ifcip 0 1
Eqgi qgi 0 xip.xan.xgci.glp 0 1
Eqsi qsi 0 xip.xan.xgci.csp 0 1
XMsqi qdi qgi qsi 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Egdq gdq 0 xip.xan.xgcq.csp 0 1
Eggq ggq 0 rfp 0 1
Egsq gsq 0 xip.xan.spq 0 1
XMsgq gdq ggq gsq 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Eqdq qdq 0 xip.xan.ifcqp 0 1
Eqgq qgq 0 xip.xan.xgcq.glp 0 1
Eqsq qsq 0 xip.xan.xgcq.csp 0 1
XMsqq qdq qgq qsq 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set wr_singlescale
set wr_vecnames
save v(rfp) v(rfn) v(ifip) v(ifin) v(ifqp) v(ifqn) i(vdd)
save v(xip.xan.xgci.glp) v(xip.xan.xgci.gln) v(xip.xan.xgcq.glp) v(xip.xan.xgcq.gln)
save @m.xip.xan.xtmi.xmtbp.msky130_fd_pr__nfet_01v8[vds] @m.xip.xan.xtmi.xmtbp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xip.xan.xtmi.xmtcp.msky130_fd_pr__nfet_01v8[vds] @m.xip.xan.xtmi.xmtcp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xip.xan.xtmq.xmtbp.msky130_fd_pr__nfet_01v8[vds] @m.xip.xan.xtmq.xmtbp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xip.xan.xtmq.xmtcp.msky130_fd_pr__nfet_01v8[vds] @m.xip.xan.xtmq.xmtcp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xmsgi.msky130_fd_pr__nfet_01v8[vds] @m.xmsgi.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xmsqi.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xmsqi.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xmsgq.msky130_fd_pr__nfet_01v8[vds] @m.xmsgq.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xmsqq.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xmsqq.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xip.xan.xgci.xmbp.msky130_fd_pr__pfet_01v8[vds] @m.xip.xan.xgci.xmbp.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xip.xan.xgcq.xmbp.msky130_fd_pr__pfet_01v8[vds] @m.xip.xan.xgcq.xmbp.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xip.xan.xdiv.xmmt.msky130_fd_pr__nfet_01v8[vds] @m.xip.xan.xdiv.xmmt.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xip.xan.xdiv.xmst.msky130_fd_pr__nfet_01v8[vds] @m.xip.xan.xdiv.xmst.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xip.xan.xdiv.xmmc1.msky130_fd_pr__nfet_01v8[vds] @m.xip.xan.xdiv.xmmc1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xip.xan.xdiv.xmsc1.msky130_fd_pr__nfet_01v8[vds] @m.xip.xan.xdiv.xmsc1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xip.xan.xbli.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xip.xan.xbli.xmt.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xip.xan.xblq.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xip.xan.xblq.xmt.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xip.xan.xbli.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xip.xan.xbli.xm1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xip.xan.xblq.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xip.xan.xblq.xm1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xip.xan.xtmi.xmtcp.msky130_fd_pr__nfet_01v8[id] @m.xip.xan.xtmi.xmtcn.msky130_fd_pr__nfet_01v8[id]
save @m.xip.xan.xtmq.xmtcp.msky130_fd_pr__nfet_01v8[id] @m.xip.xan.xtmq.xmtcn.msky130_fd_pr__nfet_01v8[id]
* KLU as the matrix solver: ~10% less time than Sparse on the pair, the same figures
* (the iq bench at tt, 2026-12-25)
option klu
* start from the operating point; keep 39-90 ns: meas.iq takes its figures over 40-90 ns, one IF period
tran 10p 90n 39n 10p
let port = v(rfp) - v(rfn)
let vifi = v(ifip) - v(ifin)
let vifq = v(ifqp) - v(ifqn)
let idd = -i(vdd)
let loi = v(xip.xan.xgci.glp) - v(xip.xan.xgci.gln)
let loq = v(xip.xan.xgcq.glp) - v(xip.xan.xgcq.gln)
wrdata iq.txt port vifi vifq idd loi loq
* each channel's two split tails together, mA, over the window
let itail_i = 1000 * (@m.xip.xan.xtmi.xmtcp.msky130_fd_pr__nfet_01v8[id] + @m.xip.xan.xtmi.xmtcn.msky130_fd_pr__nfet_01v8[id])
let itail_q = 1000 * (@m.xip.xan.xtmq.xmtcp.msky130_fd_pr__nfet_01v8[id] + @m.xip.xan.xtmq.xmtcn.msky130_fd_pr__nfet_01v8[id])
meas tran itail_i_ma avg itail_i from=40n to=90n
meas tran itail_q_ma avg itail_q from=40n to=90n
* VDS - VDSAT of each stacked device in each channel and the LO path, its least over the window (PMOS by magnitude), V
let mt_tail_bot_i = vecmin(@m.xip.xan.xtmi.xmtbp.msky130_fd_pr__nfet_01v8[vds] - @m.xip.xan.xtmi.xmtbp.msky130_fd_pr__nfet_01v8[vdsat])
let mt_tail_bot_q = vecmin(@m.xip.xan.xtmq.xmtbp.msky130_fd_pr__nfet_01v8[vds] - @m.xip.xan.xtmq.xmtbp.msky130_fd_pr__nfet_01v8[vdsat])
let mt_tail_cas_i = vecmin(@m.xip.xan.xtmi.xmtcp.msky130_fd_pr__nfet_01v8[vds] - @m.xip.xan.xtmi.xmtcp.msky130_fd_pr__nfet_01v8[vdsat])
let mt_tail_cas_q = vecmin(@m.xip.xan.xtmq.xmtcp.msky130_fd_pr__nfet_01v8[vds] - @m.xip.xan.xtmq.xmtcp.msky130_fd_pr__nfet_01v8[vdsat])
let mt_gm_i = vecmin(@m.xmsgi.msky130_fd_pr__nfet_01v8[vds] - @m.xmsgi.msky130_fd_pr__nfet_01v8[vdsat])
let mt_gm_q = vecmin(@m.xmsgq.msky130_fd_pr__nfet_01v8[vds] - @m.xmsgq.msky130_fd_pr__nfet_01v8[vdsat])
let mt_quad_i = vecmin(@m.xmsqi.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xmsqi.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mt_quad_q = vecmin(@m.xmsqq.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xmsqq.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mt_bleed_i = vecmin(abs(@m.xip.xan.xgci.xmbp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xip.xan.xgci.xmbp.msky130_fd_pr__pfet_01v8[vdsat]))
let mt_bleed_q = vecmin(abs(@m.xip.xan.xgcq.xmbp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xip.xan.xgcq.xmbp.msky130_fd_pr__pfet_01v8[vdsat]))
let mt_div_tail_m = vecmin(@m.xip.xan.xdiv.xmmt.msky130_fd_pr__nfet_01v8[vds] - @m.xip.xan.xdiv.xmmt.msky130_fd_pr__nfet_01v8[vdsat])
let mt_div_tail_s = vecmin(@m.xip.xan.xdiv.xmst.msky130_fd_pr__nfet_01v8[vds] - @m.xip.xan.xdiv.xmst.msky130_fd_pr__nfet_01v8[vdsat])
let mt_div_clk_m = vecmin(@m.xip.xan.xdiv.xmmc1.msky130_fd_pr__nfet_01v8[vds] - @m.xip.xan.xdiv.xmmc1.msky130_fd_pr__nfet_01v8[vdsat])
let mt_div_clk_s = vecmin(@m.xip.xan.xdiv.xmsc1.msky130_fd_pr__nfet_01v8[vds] - @m.xip.xan.xdiv.xmsc1.msky130_fd_pr__nfet_01v8[vdsat])
let mt_buf_tail_i = vecmin(@m.xip.xan.xbli.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xip.xan.xbli.xmt.msky130_fd_pr__nfet_01v8[vdsat])
let mt_buf_tail_q = vecmin(@m.xip.xan.xblq.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xip.xan.xblq.xmt.msky130_fd_pr__nfet_01v8[vdsat])
let mt_buf_pair_i = vecmin(@m.xip.xan.xbli.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xip.xan.xbli.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let mt_buf_pair_q = vecmin(@m.xip.xan.xblq.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xip.xan.xblq.xm1.msky130_fd_pr__nfet_01v8[vdsat])
print mt_div_tail_m mt_div_tail_s mt_div_clk_m mt_div_clk_s mt_buf_tail_i mt_buf_tail_q mt_buf_pair_i mt_buf_pair_q
print mt_tail_bot_i mt_tail_bot_q mt_tail_cas_i mt_tail_cas_q mt_gm_i mt_gm_q mt_quad_i mt_quad_q mt_bleed_i mt_bleed_q
.endc
