* bist: the whole IP runs its self-test with a -25 dBm tone, RF pins open (signature_pass)
.param ib0=100u
.include src/bielt.sp
.include benches/common/pins.sp
.include benches/common/outputs.sp
Xip rfp rfn lop lon ifp ifn ibias tstp tstn test_en clk rst_n pass done sig0 sig1 sig2 sig3 sig4 vdd 0 bielt

* test tone: -25 dBm available, 2.42 GHz, 100 ohm differential
Vtp tps 0 SIN(0 25.149m 2.42G)
Vtn tns 0 SIN(0 -25.149m 2.42G)
Rtp tps tstp 50
Rtn tns tstn 50
* TEST_EN rises at 60 ns, 100 ps edge, through 50 ohm
Vte tes 0 PWL(0 0 60n 0 60.1n {vdd})
Rte tes test_en 50

* the rectifier's floating gates at VSS at the start, the worse rail at ss_hot
.ic v(xip.xan.xre.gas)=0 v(xip.xan.xre.gbs)=0 v(xip.xan.xre.gar)=0 v(xip.xan.xre.gbr)=0

.control
set wr_singlescale
set wr_vecnames
* DONE comes ~1.9 us after TEST_EN; meas.signature reads the pins from 1.9 us
tran 10p 2.05u 1.9u 10p
let vdd = v(vdd)
wrdata signature.txt vdd v(done) v(pass) v(sig4) v(sig3) v(sig2) v(sig1) v(sig0)
.endc
