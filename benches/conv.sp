* conv: the whole IP down-converting, test mode off (function_typical, conversion_gain, supply_current)
* RF 2.405 GHz at -30 dBm available from a 100 ohm differential source, LO 2.4 GHz, IF
* 5 MHz at the loaded outputs. The test tone source sits at 0 V on TSTP/TSTN, TEST_EN is
* low and the sequencer idles with CLK running. Records port (RFP-RFN), vif (IFP-IFN)
* and idd from 0.35 us; meas.conv takes gain and mean current over 0.4-0.6 us.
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
tran 10p 0.6u 0.35u 10p
let port = v(rfp) - v(rfn)
let vif = v(ifp) - v(ifn)
let idd = -i(vdd)
wrdata conv.txt port vif idd
meas tran vrf_v avg v(xip.vrf) from=0.4u to=0.6u
meas tran vlo_v avg v(xip.vlo) from=0.4u to=0.6u
meas tran if_dc_v avg v(ifp) from=0.4u to=0.6u
meas tran ifc_dc_v avg v(xip.ifcp) from=0.4u to=0.6u
.endc
