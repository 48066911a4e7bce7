* atten: the attenuator's four settings at the IF, RF pins open (attenuator_steps)
* The analog path of the IP (bielt_analog), with the sequencer's outputs replaced by kit
* buffers that the bench sets: tone and ten high, a0/a1 stepped by alterparam through 0,
* -3, -6 and -9 dB. A -25 dBm tone at 2.42 GHz from a 100 ohm differential source at
* TSTP/TSTN; nothing on RFP/RFN; LO 2.4 GHz; the 20 MHz IF at the loaded outputs. Each
* run starts from the operating point of its setting and records vif from 0.04 us of
* 0.1 us; meas.steps uses 0.05-0.1 us (one IF period).
.param ib0=100u a0v=0 a1v=0 tonev=1
.include src/bielt.sp
.include benches/common/pins.sp
.include benches/common/controls.sp
* test tone: -25 dBm available = 50.3 mV peak differential open-circuit, 50 ohm a side
Vtp tps 0 SIN(0 25.149m 2.42G)
Vtn tns 0 SIN(0 -25.149m 2.42G)
Rtp tps tstp 50
Rtn tns tstn 50

.control
set wr_singlescale
set wr_vecnames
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
