* conv: the whole IP down-converting, test mode off (function_typical, conversion_gain, supply_current)
* RF 2.405 GHz at -30 dBm available from a 100 ohm differential source, LO 2.4 GHz, IF
* 5 MHz at the loaded outputs. The test tone source sits at 0 V on TSTP/TSTN, TEST_EN is
* low and the sequencer idles with CLK running. Records port (RFP-RFN), vif (IFP-IFN)
* and idd from 0.35 us; meas.conv takes gain and mean current over 0.4-0.6 us.
* The operating point (IBIAS at its DC) gives each stacked device's VDS - VDSAT and VRF,
* to which the bench's RF coupling capacitors are precharged (VRF alone would take
* microseconds to charge 100 pF); the transient then starts every on-chip node at 0 V
* (uic) and the IP starts up from the IBIAS ramp. The margins with the LO and RF running
* are the least VDS over the window less the operating point's VDSAT.
.include src/bielt.sp
.include benches/common/pins.sp
Xip rfp rfn lop lon ifp ifn ibias tstp tstn test_en clk rst_n pass done sig0 sig1 sig2 sig3 sig4 vdd 0 bielt

* RF: -30 dBm available = 28.3 mV peak differential open-circuit, 50 ohm a side, AC-coupled
Vrfp rfps 0 SIN(0 14.142m 2.405G)
Vrfn rfns 0 SIN(0 -14.142m 2.405G)
Rrfp rfps rfpr 50
Rrfn rfns rfnr 50
Crfp rfpr rfp 100p
Crfn rfnr rfn 100p
* test tone input: its 100 ohm source, at 0 V in normal mode
Rtstp tstp 0 50
Rtstn tstn 0 50
* TEST_EN low
Vte tes 0 0
Rte tes test_en 50

.control
set wr_singlescale
set wr_vecnames
op
* VDS - VDSAT of each stacked device at the operating point, in volts (PMOS by magnitude)
let m_tail_bot = @m.xip.xtm.xmtbp.msky130_fd_pr__nfet_01v8[vds] - @m.xip.xtm.xmtbp.msky130_fd_pr__nfet_01v8[vdsat]
let m_tail_cas = @m.xip.xtm.xmtcp.msky130_fd_pr__nfet_01v8[vds] - @m.xip.xtm.xmtcp.msky130_fd_pr__nfet_01v8[vdsat]
let m_gm = @m.xip.xgc.xcore.xm1a.msky130_fd_pr__nfet_01v8[vds] - @m.xip.xgc.xcore.xm1a.msky130_fd_pr__nfet_01v8[vdsat]
let m_quad = @m.xip.xgc.xcore.xm3a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xip.xgc.xcore.xm3a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_bleed = abs(@m.xip.xgc.xmbp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xip.xgc.xmbp.msky130_fd_pr__pfet_01v8[vdsat])
let m_follower = @m.xip.xib.xmfp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xip.xib.xmfp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_sink = @m.xip.xib.xmsp.msky130_fd_pr__nfet_01v8[vds] - @m.xip.xib.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
print m_tail_bot m_tail_cas m_gm m_quad m_bleed m_follower m_sink
let vsat_tc = @m.xip.xtm.xmtcp.msky130_fd_pr__nfet_01v8[vdsat]
let vsat_tb = @m.xip.xtm.xmtbp.msky130_fd_pr__nfet_01v8[vdsat]
let vsat_1 = @m.xip.xgc.xcore.xm1a.msky130_fd_pr__nfet_01v8[vdsat]
let vsat_q = @m.xip.xgc.xcore.xm3a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set vsat_tc = "$&vsat_tc"
set vsat_tb = "$&vsat_tb"
set vsat_1 = "$&vsat_1"
set vsat_q = "$&vsat_q"
let icn = -v(xip.vrf)
alter crfp ic = $&icn
alter crfn ic = $&icn
tran 10p 0.6u 0.35u 10p uic
let port = v(rfp) - v(rfn)
let vif = v(ifp) - v(ifn)
let idd = -i(vdd)
wrdata conv.txt port vif idd
meas tran vrf_v avg v(xip.vrf) from=0.4u to=0.6u
meas tran vlo_v avg v(xip.vlo) from=0.4u to=0.6u
meas tran if_dc_v avg v(ifp) from=0.4u to=0.6u
meas tran ifc_dc_v avg v(xip.ifcp) from=0.4u to=0.6u
* least VDS over the window, LO and RF running, less the operating point's VDSAT
let mt_quad = vecmin(v(xip.ifcp) - v(xip.xgc.csn)) - $vsat_q
let mt_gm = vecmin(v(xip.xgc.csp) - v(xip.sp)) - $vsat_1
let mt_tail_cas = vecmin(v(xip.sp) - v(xip.xtm.tp)) - $vsat_tc
let mt_tail_bot = vecmin(v(xip.xtm.tp)) - $vsat_tb
print mt_quad mt_gm mt_tail_cas mt_tail_bot
.endc
