* iip2: two tones at 2.408 and 2.412 GHz, -25 dBm each, on the analog path, test mode off (iip2, over the row's fixed-seed mismatch samples)
.param s1=1 ib0=100u a0v=0 a1v=0 tonev=0
.include src/bielt.sp
.include benches/common/pins.sp
* the analog path, the sequencer's outputs from kit buffers held low: test mode off
.include benches/common/controls.sp

* RF: two tones of -25 dBm available each (25.149m peak a side open-circuit), 50 ohm a side, AC-coupled
Vrf1p rfps rf2p SIN(0 {s1*25.149e-3} 2.408G)
Vrf2p rf2p 0 SIN(0 25.149m 2.412G)
Vrf1n rfns rf2n SIN(0 {-s1*25.149e-3} 2.408G)
Vrf2n rf2n 0 SIN(0 -25.149m 2.412G)
Rrfp rfps rfpr 50
Rrfn rfns rfnr 50
Crfp rfpr rfp 100p
Crfn rfnr rfn 100p
* test tone input: its 100 ohm source
Rtstp tstp 0 50
Rtstn tstn 0 50

.control
set wr_singlescale
set wr_vecnames
* from the operating point; meas.twotone uses 0.05-0.3 us
tran 10p 0.3u 0.05u 10p
let port = v(rfp) - v(rfn)
let vif = v(ifp) - v(ifn)
wrdata twotone_a.txt port vif
* IF common mode at the quad drains and at the pins
let ifc_cm = (v(xan.ifcp) + v(xan.ifcn)) / 2
let if_cm = (v(ifp) + v(ifn)) / 2
meas tran ifc_cm_v avg ifc_cm from=0.05u to=0.3u
meas tran if_cm_v avg if_cm from=0.05u to=0.3u
* IF offset at the pins (the differential DC of this sample; the model's v_if_os)
meas tran if_os_v avg vif from=0.05u to=0.3u
* the second run inverts the 2.408 GHz tone, so that meas.twotone separates IM2 from the
* lower IM3 at 4 MHz and the upper IM3 from HD2 at 16 MHz; the mismatch sample holds
alterparam s1=-1
reset
tran 10p 0.3u 0.05u 10p
let port = v(rfp) - v(rfn)
let vif = v(ifp) - v(ifn)
wrdata twotone_b.txt port vif
.endc
