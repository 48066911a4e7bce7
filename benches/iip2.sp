* iip2: two tones at 2.408 and 2.412 GHz, -25 dBm each, on the whole IP, test mode off (iip2, over the row's fixed-seed mismatch samples)
* A pair of runs: the second inverts the 2.408 GHz tone (param s1), so that meas.twotone
* separates IM2 from the lower IM3 at 4 MHz and the upper IM3 from HD2 at 16 MHz. A run
* keeps its mismatch sample across the reset. Records port and vif from 0.45 us.
.param s1=1
.include src/bielt.sp
.include benches/common/pins.sp
Xip rfp rfn lop lon ifp ifn ibias tstp tstn test_en clk rst_n pass done sig0 sig1 sig2 sig3 sig4 vdd 0 bielt

* RF: two tones of -25 dBm available each (25.149m peak a side open-circuit), 50 ohm a side, AC-coupled
Vrf1p rfps rf2p SIN(0 {s1*25.149e-3} 2.408G)
Vrf2p rf2p 0 SIN(0 25.149m 2.412G)
Vrf1n rfns rf2n SIN(0 {-s1*25.149e-3} 2.408G)
Vrf2n rf2n 0 SIN(0 -25.149m 2.412G)
Rrfp rfps rfpr 50
Rrfn rfns rfnr 50
Crfp rfpr rfp 100p
Crfn rfnr rfn 100p
Rtstp tstp 0 50
Rtstn tstn 0 50
Vte tes 0 0
Rte tes test_en 50

.control
set wr_singlescale
set wr_vecnames
* precharge the bench's RF coupling capacitors to the operating point's VRF, then start
* the IP from 0 V on the IBIAS ramp (as in conv)
op
let icn = -v(xip.vrf)
alter crfp ic = $&icn
alter crfn ic = $&icn
tran 10p 0.75u 0.45u 10p uic
let port = v(rfp) - v(rfn)
let vif = v(ifp) - v(ifn)
wrdata twotone_a.txt port vif
alterparam s1=-1
reset
alter crfp ic = $&icn
alter crfn ic = $&icn
tran 10p 0.75u 0.45u 10p uic
let port = v(rfp) - v(rfn)
let vif = v(ifp) - v(ifn)
wrdata twotone_b.txt port vif
.endc
