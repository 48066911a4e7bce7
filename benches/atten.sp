* atten: the attenuator's four settings at the IF, RF pins open (attenuator_steps)
.param ib0=100u a0v=0 a1v=0 tonev=1
.include src/bielt.sp
.include benches/common/pins.sp
* the analog path, the sequencer's outputs from kit buffers that the deck sets: tone and ten high
.include benches/common/controls.sp
* test tone: 2.42 GHz, -25 dBm available = 50.3 mV peak differential open-circuit, 50 ohm a side
Vtp tps 0 SIN(0 25.149m 2.42G)
Vtn tns 0 SIN(0 -25.149m 2.42G)
Rtp tps tstp 50
Rtn tns tstn 50

.control
set wr_singlescale
set wr_vecnames
* each setting from its operating point, 0, -3, -6 and -9 dB; meas.steps uses 0.05-0.1 us
tran 10p 0.1u 0.04u 10p
let vif = v(ifp) - v(ifn)
wrdata atten_0.txt vif
alterparam a0v=1
reset
tran 10p 0.1u 0.04u 10p
let vif = v(ifp) - v(ifn)
wrdata atten_1.txt vif
alterparam a0v=0
alterparam a1v=1
reset
tran 10p 0.1u 0.04u 10p
let vif = v(ifp) - v(ifn)
wrdata atten_2.txt vif
alterparam a0v=1
reset
tran 10p 0.1u 0.04u 10p
let vif = v(ifp) - v(ifn)
wrdata atten_3.txt vif
.endc
