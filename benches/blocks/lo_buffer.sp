lo_buffer -- the LO at the quad gates through the buffer, its current and margins, and the conversion gain
.include src/iq_bias.sp
.include src/lo_buffer.sp
.include src/rf_port.sp
.include src/tail_mirror.sp
.include src/gilbert_cell.sp
.include src/if_buffer.sp

Vdd vdd 0 {vdd}
* the buffer's own supply, to read its current
Vmlb vdd vddlb 0

* IBIAS: 100 uA into the pin through 50 ohm; iq_bias gives the channel its copy and vbd
Iib 0 nib DC 100u
Rib nib ibias 50
Xb ibias ibias_i ibias_q vbd vdd 0 iq_bias
Rq ibias_q 0 9.5k ; the Q channel's tail_mirror: 100 uA at its ~0.95 V

* LO: the divider's least, a 2.4 GHz sine, 0.3 V peak differential open-circuit about
* VDD - locm, from the divider's 680 ohm loads a side
.param locm=0.2
Vlop los_p 0 DC {vdd-locm} AC 0.5 SIN({vdd-locm} 0.15 2.4G)
Vlon los_n 0 DC {vdd-locm} AC 0.5 180 SIN({vdd-locm} -0.15 2.4G)
Rlsp los_p inp 680
Rlsn los_n inn 680
Xlb inp inn lop_b lon_b vbd vddlb 0 lo_buffer
* ~20 fF of wire a side from the buffer to the channel's couplers
Rwp lop_b lop 1
Rwn lon_b lon 1
Cwp lop 0 20f
Cwn lon 0 20f

* RF: -30 dBm available from 100 ohm differential, 2.42 GHz, AC-coupled by 100 pF
Vrfp rfs_p 0 SIN(0 14.142m 2.42G)
Vrfn rfs_n 0 SIN(0 -14.142m 2.42G)
Rrfp rfs_p rfc_p 50
Rrfn rfs_n rfc_n 50
Crfp rfc_p rfp 100p
Crfn rfc_n rfn 100p

Xrp rfp rfn vrf 0 rf_port
Xtm ibias_i sp sn vrf vlo vbp vbn vdd 0 tail_mirror
Xmx rfp rfn lop lon ifp ifn sp sn vlo vbp vdd 0 gilbert_cell
Xbuf ifp ifn outp outn vbn vdd 0 if_buffer

* IF load: 2 pF each to vss, 10 kohm between; rectifier input MIMs (estimate 0.2 pF each)
Clp outp 0 2p
Cln outn 0 2p
Rld outp outn 10k
Crcp outp 0 0.2p
Crcn outn 0 0.2p

.control
* ---- operating point (LO at its common mode, RF at 0) ----
op
let buffer_op_ma = 1000*i(vmlb)
echo "buffer_op_ma = $&buffer_op_ma"
echo "op_vbd = $&v(vbd)"
echo "op_out_cm = $&v(lop_b)"
echo "op_tail_drain = $&v(xlb.t)"
echo "op_vlo = $&v(vlo)"
* VDS - VDSAT of the tail and of the pair
let mt_op = @m.xlb.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xlb.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let mp_op = @m.xlb.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xlb.xm1.msky130_fd_pr__nfet_01v8[vdsat]
echo "mop_tail = $&mt_op"
echo "mop_pair = $&mp_op"
let vsat_t = @m.xlb.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let vsat_p = @m.xlb.xm1.msky130_fd_pr__nfet_01v8[vdsat]
set vsat_t = "$&vsat_t"
set vsat_p = "$&vsat_p"

* ---- input capacitance a side at 2.4 GHz, driven differentially (Miller included) ----
ac lin 1 2.4G 2.4G
let cin = imag(i(vlop)/v(inp))/(2*pi*2.4e9)
let cin_ff = -1e15*real(cin)
echo "cin_ff = $&cin_ff"

* ---- LO and RF running: 50 ns to settle (the couplers' 10 ns), then one 20 MHz IF period ----
* (120 LO and 121 RF periods); single-bin DFTs over it

save vmlb#branch rfp rfn ifp ifn outp outn lop_b lon_b xlb.t xmx.glp xmx.gln
tran 10p 100n 50n 10p
linearize
let n = length(time) - 1
let tt = time[0,n-1]
let vif = v(outp)[0,n-1] - v(outn)[0,n-1]
let vrf = v(rfp)[0,n-1] - v(rfn)[0,n-1]
let vg = v(xmx.glp)[0,n-1] - v(xmx.gln)[0,n-1]
let vo = v(lop_b)[0,n-1] - v(lon_b)[0,n-1]
let wi = 2*pi*20e6
let wr = 2*pi*2.42e9
let wl = 2*pi*2.4e9
let aif = sqrt((2*mean(vif*cos(wi*tt)))^2 + (2*mean(vif*sin(wi*tt)))^2)
let arf = sqrt((2*mean(vrf*cos(wr*tt)))^2 + (2*mean(vrf*sin(wr*tt)))^2)
let gc = 2*mean(vg*cos(wl*tt))
let gs = 2*mean(vg*sin(wl*tt))
let alo = sqrt(gc^2 + gs^2)
* the gate LO's phase behind the input sine, in degrees
let lag = -180/pi*atan(gc/gs)
if gs < 0
  let lag = lag + 180
end
let alob = sqrt((2*mean(vo*cos(wl*tt)))^2 + (2*mean(vo*sin(wl*tt)))^2)
let conv_gain_db = 20*log10(aif/arf)
let swing = (vecmax(vo) - vecmin(vo))/2
let buffer_ma = 1000*mean(vmlb#branch[0,n-1])
echo "lo_gate_fund_v = $&alo"
echo "lo_gate_lag_deg = $&lag"
echo "lo_out_fund_v = $&alob"
echo "lo_out_swing_v = $&swing"
echo "buffer_ma = $&buffer_ma"
echo "conv_gain_db = $&conv_gain_db"
* least VDS over the window less the op VDSAT
let mt_w = vecmin(v(xlb.t)) - $vsat_t
let mp_w = vecmin(v(lon_b) - v(xlb.t)) - $vsat_p
let mp_w2 = vecmin(v(lop_b) - v(xlb.t)) - $vsat_p
if mp_w2 < mp_w
  let mp_w = mp_w2
end
echo "mtran_tail = $&mt_w"
echo "mtran_pair = $&mp_w"
.endc
.end
