* core: the mixer path alone with the Gilbert core as judged (core_conversion_gain)
.include src/rf_port.sp
.include src/tail_mirror.sp
.include src/gilbert_cell.sp
.include src/if_buffer.sp

* supply, IBIAS and LO as the whole IP's benches drive them
Vdd vdd 0 {vdd}
Ibias 0 ibs DC 100u
Ribs ibs ibias 50
Vlop lops 0 PULSE(-0.15 0.15 0 50p 50p {0.5/2.4e9-50p} {1/2.4e9})
Vlon lons 0 PULSE(0.15 -0.15 0 50p 50p {0.5/2.4e9-50p} {1/2.4e9})
Rlop lops lop 50
Rlon lons lon 50

* RF: -30 dBm available = 28.3 mV peak differential open-circuit, 50 ohm a side, AC-coupled
Vrfp rfps 0 SIN(0 14.142m 2.405G)
Vrfn rfns 0 SIN(0 -14.142m 2.405G)
Rrfp rfps rfpr 50
Rrfn rfns rfnr 50
Crfp rfpr rfp 100p
Crfn rfnr rfn 100p

* the mixer path, as in bielt_analog
Xrp rfp rfn vrf 0 rf_port
Xtm ibias sp sn vrf vlo vbp vbn vdd 0 tail_mirror
Xgc rfp rfn lop lon ifcp ifcn sp sn vlo vbp vdd 0 gilbert_cell
Xib ifcp ifcn ifp ifn vbn vdd 0 if_buffer

* the IP's wire-load estimates between the blocks (as bielt_analog)
Cw_rfp rfp 0 15f
Cw_rfn rfn 0 15f
Cw_ifp ifp 0 20f
Cw_ifn ifn 0 20f
Cw_vbn vbn 0 30f
* the test hardware, off, at tt: the attenuator on each RF pin, the rectifier on each IF pin
Clat_p rfp 0 59f
Clat_n rfn 0 59f
Clre_p ifp 0 0.47p
Clre_n ifn 0 0.47p
* IF pins: 2 pF each to VSS and 10 kohm between
Cifp ifp 0 2p
Cifn ifn 0 2p
Rifl ifp ifn 10k

.control
set wr_singlescale
set wr_vecnames
save v(rfp) v(rfn) v(ifp) v(ifn) i(vdd)
* from the operating point; meas.conv takes gain and mean current over 0.05-0.25 us
tran 10p 0.25u 0.05u 10p
let port = v(rfp) - v(rfn)
let vif = v(ifp) - v(ifn)
let idd = -i(vdd)
wrdata conv.txt port vif idd
.endc
