conv_cell -- conversion gain, currents and headroom of tail_mirror + gilbert_cell + if_buffer
* RF 2.405 GHz at -30 dBm available from 100 ohm differential, LO 2.4 GHz 0.6 Vpp
* differential open-circuit from 50 ohm a side with 50 ps edges, IF 5 MHz at the buffered
* outputs loaded with 2 pF each to vss, 10 kohm between and the rectifier's input MIMs.
* Gain = |IFP-IFN at 5 MHz| / |RFP-RFN at 2.405 GHz|, single-bin DFTs over 0.4-0.6 us
* (one IF period, 481 RF periods). Figures: conv_gain_db, idd_ma, the operating point and
* each stacked device's VDS - VDSAT (op, and the least VDS over the window with LO and RF).
.include src/rf_port.sp
.include src/tail_mirror.sp
.include src/gilbert_cell.sp
.include src/if_buffer.sp

Vdd vdd 0 {vdd}

* IBIAS: 100 uA into the pin through 50 ohm, rising in 1 ns (DC 100u is for the op only)
Iib 0 nib DC 100u PWL(0 0 1n 100u)
Rib nib ibias 50

* LO: trapezoid +-0.15 V a side (0.6 V pp differential open-circuit), 50 ohm a side
Vlop los_p 0 PULSE(-0.15 0.15 0 50p 50p 158.333p 416.667p)
Vlon los_n 0 PULSE(0.15 -0.15 0 50p 50p 158.333p 416.667p)
Rlop los_p lop 50
Rlon los_n lon 50

* RF: -30 dBm available into 100 ohm = 28.28 mV peak open-circuit differential, 50 ohm a
* side, AC-coupled by 100 pF (the port sits at VRF through the on-chip termination). VRF
* feeds 50 uA and would take ~5 us to charge these DC blocks, so the transient starts
* (uic) with them precharged to the op's VRF (+2% for the on-chip VRF caps that start
* empty); every other node starts at 0 and the IP starts up from the IBIAS ramp.
Vrfp rfs_p 0 SIN(0 14.142m 2.405G)
Vrfn rfs_n 0 SIN(0 -14.142m 2.405G)
Rrfp rfs_p rfc_p 50
Rrfn rfs_n rfc_n 50
Crfp rfc_p rfp 100p
Crfn rfc_n rfn 100p

Xrp rfp rfn vrf 0 rf_port
Xtm ibias sp sn vrf vlo vbp vbn vdd 0 tail_mirror
Xmx rfp rfn lop lon ifp ifn sp sn vlo vbp vdd 0 gilbert_cell
Xbuf ifp ifn outp outn vbn vdd 0 if_buffer

* IF load: 2 pF each to vss, 10 kohm between; rectifier input MIMs (estimate 0.2 pF each)
Clp outp 0 2p
Cln outn 0 2p
Rld outp outn 10k
Crcp outp 0 0.2p
Crcn outn 0 0.2p

.control
* ---- operating point (LO and RF at their DC, 0 V) ----
op
echo "op_vrf = $&v(vrf)"
echo "op_vlo = $&v(vlo)"
echo "op_vbp = $&v(vbp)"
echo "op_vbn = $&v(vbn)"
echo "op_vibias = $&v(ibias)"
echo "op_sp = $&v(sp)"
echo "op_csp = $&v(xmx.csp)"
echo "op_ifp = $&v(ifp)"
echo "op_ifn = $&v(ifn)"
echo "op_outp = $&v(outp)"
echo "op_outn = $&v(outn)"
let idd_op = -1000*i(vdd)
echo "op_idd_ma = $&idd_op"
let itail = 1000*@m.xtm.xmtcp.msky130_fd_pr__nfet_01v8[id]
let ibleed = 1000*abs(@m.xmx.xmbp.msky130_fd_pr__pfet_01v8[id])
let iquad = 1000*(@m.xmx.xcore.xm3a.msky130_fd_pr__nfet_01v8_lvt[id]+@m.xmx.xcore.xm3b.msky130_fd_pr__nfet_01v8_lvt[id]+@m.xmx.xcore.xm4a.msky130_fd_pr__nfet_01v8_lvt[id]+@m.xmx.xcore.xm4b.msky130_fd_pr__nfet_01v8_lvt[id])
let ifol = 1000*@m.xbuf.xmfp.msky130_fd_pr__nfet_01v8_lvt[id]
let gm1 = 2000*@m.xmx.xcore.xm1a.msky130_fd_pr__nfet_01v8[gm]
echo "op_itail_ma = $&itail"
echo "op_ibleed_ma = $&ibleed"
echo "op_iquad_ma = $&iquad"
echo "op_ifollower_ma = $&ifol"
echo "op_gm1_ms = $&gm1"
* VDS - VDSAT of each stacked device (volts; PMOS by magnitude)
let mtb = @m.xtm.xmtbp.msky130_fd_pr__nfet_01v8[vds] - @m.xtm.xmtbp.msky130_fd_pr__nfet_01v8[vdsat]
let mtc = @m.xtm.xmtcp.msky130_fd_pr__nfet_01v8[vds] - @m.xtm.xmtcp.msky130_fd_pr__nfet_01v8[vdsat]
let m1 = @m.xmx.xcore.xm1a.msky130_fd_pr__nfet_01v8[vds] - @m.xmx.xcore.xm1a.msky130_fd_pr__nfet_01v8[vdsat]
let mq = @m.xmx.xcore.xm3a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xmx.xcore.xm3a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let mb = abs(@m.xmx.xmbp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xmx.xmbp.msky130_fd_pr__pfet_01v8[vdsat])
let mf = @m.xbuf.xmfp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbuf.xmfp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let ms = @m.xbuf.xmsp.msky130_fd_pr__nfet_01v8[vds] - @m.xbuf.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
let mbr = @m.xtm.xmbrc.msky130_fd_pr__nfet_01v8[vds] - @m.xtm.xmbrc.msky130_fd_pr__nfet_01v8[vdsat]
let mbrb = @m.xtm.xmbrb.msky130_fd_pr__nfet_01v8[vds] - @m.xtm.xmbrb.msky130_fd_pr__nfet_01v8[vdsat]
let mpv = abs(@m.xtm.xmpv.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtm.xmpv.msky130_fd_pr__pfet_01v8[vdsat])
echo "mop_tail_bot = $&mtb"
echo "mop_tail_cas = $&mtc"
echo "mop_gm = $&m1"
echo "mop_quad = $&mq"
echo "mop_bleed = $&mb"
echo "mop_follower = $&mf"
echo "mop_sink = $&ms"
echo "mop_vbp_rep_cas = $&mbr"
echo "mop_vbp_rep_bot = $&mbrb"
echo "mop_vrf_pmos = $&mpv"
let vsat_tc = @m.xtm.xmtcp.msky130_fd_pr__nfet_01v8[vdsat]
let vsat_tb = @m.xtm.xmtbp.msky130_fd_pr__nfet_01v8[vdsat]
let vsat_1 = @m.xmx.xcore.xm1a.msky130_fd_pr__nfet_01v8[vdsat]
let vsat_q = @m.xmx.xcore.xm3a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set vsat_tc = "$&vsat_tc"
set vsat_tb = "$&vsat_tb"
set vsat_1 = "$&vsat_1"
set vsat_q = "$&vsat_q"
let icn = -1.02*v(vrf)
alter crfp ic = $&icn
alter crfn ic = $&icn

* ---- conversion run ----
save vdd#branch rfp rfn ifp ifn outp outn sp sn xmx.csp xmx.csn xtm.tp xtm.tn xmx.glp xmx.gln
tran 10p 600n 400n 10p uic
linearize
let n = length(time) - 1
let tt = time[0,n-1]
let vif = v(outp)[0,n-1] - v(outn)[0,n-1]
let vifi = v(ifp)[0,n-1] - v(ifn)[0,n-1]
let vrf = v(rfp)[0,n-1] - v(rfn)[0,n-1]
let wi = 2*pi*5e6
let wr = 2*pi*2.405e9
let ifc = 2*mean(vif*cos(wi*tt))
let ifs = 2*mean(vif*sin(wi*tt))
let ific = 2*mean(vifi*cos(wi*tt))
let ifis = 2*mean(vifi*sin(wi*tt))
let rfc = 2*mean(vrf*cos(wr*tt))
let rfs = 2*mean(vrf*sin(wr*tt))
let aif = sqrt(ifc^2 + ifs^2)
let aifi = sqrt(ific^2 + ifis^2)
let arf = sqrt(rfc^2 + rfs^2)
let conv_gain_db = 20*log10(aif/arf)
let core_gain_db = 20*log10(aifi/arf)
let asf_db = 20*log10(aif/aifi)
let idd_ma = -1000*mean(vdd#branch[0,n-1])
let prf_dbm = 10*log10(arf^2/2/100/1m)
let arfmv = 1000*arf
let aifmv = 1000*aif
echo "rf_port_amp_mv = $&arfmv"
echo "prf_dbm = $&prf_dbm"
echo "if_amp_mv = $&aifmv"
echo "conv_gain_db = $&conv_gain_db"
echo "core_gain_db = $&core_gain_db"
echo "follower_db = $&asf_db"
echo "idd_ma = $&idd_ma"
* least VDS over the window (LO and RF running) less the op VDSAT
let qw = vecmin(v(ifp) - v(xmx.csn)) - $vsat_q
let qw2 = vecmin(v(ifp) - v(xmx.csp)) - $vsat_q
let m1w = vecmin(v(xmx.csp) - v(sp)) - $vsat_1
let tcw = vecmin(v(sp) - v(xtm.tp)) - $vsat_tc
let tbw = vecmin(v(xtm.tp)) - $vsat_tb
echo "mtran_quad = $&qw"
echo "mtran_quad2 = $&qw2"
echo "mtran_gm = $&m1w"
echo "mtran_tail_cas = $&tcw"
echo "mtran_tail_bot = $&tbw"
let csavg = mean(v(xmx.csp))
let glpmax = vecmax(v(xmx.glp))
let glpmin = vecmin(v(xmx.glp))
echo "tran_csp_mean = $&csavg"
echo "tran_glp_max = $&glpmax"
echo "tran_glp_min = $&glpmin"
let vrfdc = mean(v(rfp))
echo "tran_vrf_mean = $&vrfdc"
wrdata conv_wave.txt vif vrf vifi
.endc
