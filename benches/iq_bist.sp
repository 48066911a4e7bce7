* iq_bist: the I/Q pair runs its self-test with a -25 dBm tone, RF pins open (iq_signature_pass)
.param ib0=100u
.include src/bielt_iq.sp
.include benches/common/pins_iq.sp
.include benches/common/lo2_sine.sp
.include benches/common/outputs_iq.sp
Xip rfp rfn lo2p lo2n ifip ifin ifqp ifqn ibias tstp tstn test_en clk rst_n pass done
+ sig0 sig1 sig2 sig3 sig4 sig5 sig6 sig7 sig8 sig9 vdd 0 bielt_iq

* test tone: -25 dBm available, 2.42 GHz, 100 ohm differential
Vtp tps 0 SIN(0 25.149m 2.42G)
Vtn tns 0 SIN(0 -25.149m 2.42G)
Rtp tps tstp 50
Rtn tns tstn 50
* TEST_EN rises at 60 ns, 100 ps edge, through 50 ohm
Vte tes 0 PWL(0 0 60n 0 60.1n {vdd})
Rte tes test_en 50

* START
* The divider's two latches start balanced at the operating point, which a simulation
* keeps; a 10 uA, 100 ps pulse into the master's output stands in for the noise that
* tips a real part.
Ikick 0 xip.xan.lip PULSE(0 10u 0 20p 20p 100p 1)
* both rectifiers' floating gates at VSS at the start, the worse rail at ss_hot
.ic v(xip.xan.xrei.gas)=0 v(xip.xan.xrei.gbs)=0 v(xip.xan.xrei.gar)=0 v(xip.xan.xrei.gbr)=0
.ic v(xip.xan.xreq.gas)=0 v(xip.xan.xreq.gbs)=0 v(xip.xan.xreq.gar)=0 v(xip.xan.xreq.gbr)=0

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(done) v(pass) v(sig9) v(sig8) v(sig7) v(sig6) v(sig5) v(sig4) v(sig3) v(sig2) v(sig1) v(sig0)
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(xip.tone) v(xip.a0) v(xip.a1)
* KLU as the matrix solver: ~10% less time than Sparse on the pair, the same figures
* (the iq bench at tt, 2026-12-25)
option klu
* The tone comes on at ~0.99 us and DONE rises at ~1.95 us; meas.iq_selftest reads each
* channel's IF in the 0 dB and -3 dB steps, and the signature's pins at the end
tran 10p 1.97u 0.98u 10p
* the run's analysis time in its log (ngspice's; on this machine it follows the wall clock, not the CPU)
rusage time
let vdd = v(vdd)
let vifi = v(ifip) - v(ifin)
let vifq = v(ifqp) - v(ifqn)
let tone = v(xip.tone)
let a0 = v(xip.a0)
let a1 = v(xip.a1)
wrdata signature.txt vdd v(done) v(pass) v(sig9) v(sig8) v(sig7) v(sig6) v(sig5) v(sig4) v(sig3) v(sig2) v(sig1) v(sig0) vifi vifq tone a0 a1
.endc
