* atten: the attenuator's four settings at the IF, RF pins open (attenuator_steps)
* The mixer chain and the self-test blocks as in the IP (src/bielt.sp), with the
* sequencer's outputs replaced by kit buffers that the bench sets: tone and ten high,
* a0/a1 stepped by alterparam through 0, -3, -6 and -9 dB. A -25 dBm tone at 2.42 GHz from
* a 100 ohm differential source at TSTP/TSTN; nothing on RFP/RFN; LO 2.4 GHz; the 20 MHz
* IF at the loaded outputs is recorded from 0.15 us of each 0.3 us run (meas.steps).
* Each run starts every node at 0 V (uic) and the IP starts up from the IBIAS ramp.
.param a0v=0 a1v=0
.include src/bielt.sp
.include benches/common/pins.sp

Xtm ibias sp sn vrf vlo vbp vbn vdd 0 tail_mirror
Xgc rfp rfn lop lon ifcp ifcn sp sn vrf vlo vbp vdd 0 gilbert_cell
Xib ifcp ifcn ifp ifn vbn vdd 0 if_buffer
Xat tstp tstn rfp rfn a0 a1 tone vdd 0 attenuator
Xre ifp ifn rout rthr ten vbn vdd 0 rectifier
Xbclk clk 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_2
Xcmp rout rthr clkc verdict ten vdd 0 comparator
Cw_rfp rfp 0 15f
Cw_rfn rfn 0 15f
Cw_vbn vbn 0 30f
* the controls, as the sequencer's kit buffers drive them
Va0 a0s 0 {a0v*vdd}
Va1 a1s 0 {a1v*vdd}
Vtone tones 0 {vdd}
Xba0 a0s 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
Xba1 a1s 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
Xbtone tones 0 0 vdd vdd tone sky130_fd_sc_hd__buf_2
Xbten tones 0 0 vdd vdd ten sky130_fd_sc_hd__buf_2
Xbv verdict 0 0 vdd vdd verdict_b sky130_fd_sc_hd__buf_1
* test tone: -25 dBm available = 50.3 mV peak differential open-circuit, 50 ohm a side
Vtp tps 0 SIN(0 25.149m 2.42G)
Vtn tns 0 SIN(0 -25.149m 2.42G)
Rtp tps tstp 50
Rtn tns tstn 50

.control
set wr_singlescale
set wr_vecnames
tran 10p 0.3u 0.15u 10p uic
let vif = v(ifp) - v(ifn)
wrdata atten_0.txt vif
alterparam a0v=1
reset
tran 10p 0.3u 0.15u 10p uic
let vif = v(ifp) - v(ifn)
wrdata atten_1.txt vif
alterparam a0v=0
alterparam a1v=1
reset
tran 10p 0.3u 0.15u 10p uic
let vif = v(ifp) - v(ifn)
wrdata atten_2.txt vif
alterparam a0v=1
reset
tran 10p 0.3u 0.15u 10p uic
let vif = v(ifp) - v(ifn)
wrdata atten_3.txt vif
.endc
