* conv: the whole IP down-converting, test mode off (function_typical, conversion_gain, supply_current)
.param ib0=100u
.include src/bielt.sp
.include benches/common/pins.sp
.include benches/common/outputs.sp
Xip rfp rfn lop lon ifp ifn ibias tstp tstn test_en clk rst_n pass done sig0 sig1 sig2 sig3 sig4 vdd 0 bielt

* RF: 2.405 GHz, -30 dBm available = 28.3 mV peak differential open-circuit, 50 ohm a side, AC-coupled
Vrfp rfps 0 SIN(0 14.142m 2.405G)
Vrfn rfns 0 SIN(0 -14.142m 2.405G)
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

* SENSE DEVICES
* Read the drawn core's margins on copies of one Gm finger and one quad finger, driven by
* the core's node voltages: its extraction renames every finger. They take no current.
Egd gd 0 xip.xan.xgc.csp 0 1
Egg gg 0 rfp 0 1
Egs gs 0 xip.xan.sp 0 1
XMsg gd gg gs 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Eqd qd 0 xip.xan.ifcp 0 1
Eqg qg 0 xip.xan.xgc.glp 0 1
Eqs qs 0 xip.xan.xgc.csp 0 1
XMsq qd qg qs 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set wr_singlescale
set wr_vecnames
* save only what the record and the margins need: the sequencer's image runs one analysis
save v(rfp) v(rfn) v(ifp) v(ifn) i(vdd) v(xip.xan.vrf) v(xip.xan.vlo) v(xip.xan.ifcp)
save @m.xip.xan.xtm.xmtbp.msky130_fd_pr__nfet_01v8[vds] @m.xip.xan.xtm.xmtbp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xip.xan.xtm.xmtcp.msky130_fd_pr__nfet_01v8[vds] @m.xip.xan.xtm.xmtcp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xmsg.msky130_fd_pr__nfet_01v8[vds] @m.xmsg.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xmsq.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xmsq.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xip.xan.xgc.xmbp.msky130_fd_pr__pfet_01v8[vds] @m.xip.xan.xgc.xmbp.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xip.xan.xib.xmfp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xip.xan.xib.xmfp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xip.xan.xib.xmsp.msky130_fd_pr__nfet_01v8[vds] @m.xip.xan.xib.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
* start from the operating point, so the 100 pF RF couplers hold VRF from t = 0;
* meas.conv takes gain and mean current over 0.05-0.25 us, one IF period
tran 10p 0.25u 0.05u 10p
let port = v(rfp) - v(rfn)
let vif = v(ifp) - v(ifn)
let idd = -i(vdd)
wrdata conv.txt port vif idd
meas tran vrf_v avg v(xip.xan.vrf) from=0.05u to=0.25u
meas tran vlo_v avg v(xip.xan.vlo) from=0.05u to=0.25u
meas tran if_dc_v avg v(ifp) from=0.05u to=0.25u
meas tran ifc_dc_v avg v(xip.xan.ifcp) from=0.05u to=0.25u
* VDS - VDSAT of each stacked device, its least over the window (PMOS by magnitude), V
let mt_tail_bot = vecmin(@m.xip.xan.xtm.xmtbp.msky130_fd_pr__nfet_01v8[vds] - @m.xip.xan.xtm.xmtbp.msky130_fd_pr__nfet_01v8[vdsat])
let mt_tail_cas = vecmin(@m.xip.xan.xtm.xmtcp.msky130_fd_pr__nfet_01v8[vds] - @m.xip.xan.xtm.xmtcp.msky130_fd_pr__nfet_01v8[vdsat])
let mt_gm = vecmin(@m.xmsg.msky130_fd_pr__nfet_01v8[vds] - @m.xmsg.msky130_fd_pr__nfet_01v8[vdsat])
let mt_quad = vecmin(@m.xmsq.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xmsq.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mt_bleed = vecmin(abs(@m.xip.xan.xgc.xmbp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xip.xan.xgc.xmbp.msky130_fd_pr__pfet_01v8[vdsat]))
let mt_follower = vecmin(@m.xip.xan.xib.xmfp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xip.xan.xib.xmfp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mt_sink = vecmin(@m.xip.xan.xib.xmsp.msky130_fd_pr__nfet_01v8[vds] - @m.xip.xan.xib.xmsp.msky130_fd_pr__nfet_01v8[vdsat])
print mt_tail_bot mt_tail_cas mt_gm mt_quad mt_bleed mt_follower mt_sink
.endc
