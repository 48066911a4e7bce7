* Bielt bench -- attenuator steps, insertion loss and off capacitance
* Tone 2.42 GHz, -25 dBm available from 100 ohm differential: 25 mV peak a side
* (50 mV peak differential open circuit) behind 50 ohm a side, at 0 V DC.
* Port load = the mixer's RF port in test mode with the RF pins open: 2 x 50 ohm to
* VRF 1.05 V (MIM-decoupled, from a 500 ohm source) plus 60 fF a side of Gm gate load.
* Controls a0, a1, tone from kit buffers. Four settings (a0,a1) in one deck, each a
* transient with the port amplitude from a DFT over the last 10 tone periods, with an
* AC run beside it as a cross-check; then the off capacitance per RF pin (tone low).
.include src/attenuator.sp

Vdd vdd 0 {vdd}
* test tone: 2.42 GHz, 25 mV peak a side, opposite phases, 50 ohm a side, 0 V DC
Vsp sp 0 dc 0 ac 0.025 sin(0 0.025 2.42e9 0 0 0)
Vsn sn 0 dc 0 ac 0.025 180 sin(0 -0.025 2.42e9 0 0 0)
Rsp sp tstp 50
Rsn sn tstn 50
* controls through kit buffers (the sequencer's drive)
Va0 a0i 0 0
Va1 a1i 0 0
Vto toi 0 {vdd}
Xb0 a0i 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
Xb1 a1i 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
Xb2 toi 0 0 vdd vdd tone sky130_fd_sc_hd__buf_2

XA tstp tstn outp outn a0 a1 tone vdd 0 attenuator

* RF port: probe sources (0 V; AC 1 V only in the off-capacitance run), 2 x 50 ohm to
* VRF, 60 fF of Gm gate load a side
Vprp rfp outp dc 0 ac 0
Vprn rfn outn dc 0 ac 0
Rlp rfp vrf 50
Rln rfn vrf 50
Clp rfp 0 60f
Cln rfn 0 60f
Vvrf vrfs 0 1.05
Rvrf vrfs vrf 500
Cvrf vrf 0 20p

.control
set wr_singlescale
* tstep = one hundredth of the tone period, so linearize gives whole periods
define dftamp(v,t) 2*sqrt(mean(v*cos(2*pi*2.42e9*t))^2+mean(v*sin(2*pi*2.42e9*t))^2)

* no DC path from the RF port: current into the attenuator's port pins, tone high
op
let vdd_v=@vdd[dc]
set vddv = "$&vdd_v"
let idc_port_tone_high=abs(i(vprp))+abs(i(vprn))
print idc_port_tone_high

* ---- 0 dB (a0=0, a1=0)
tran 4.1322314p 6.2n 0 2p
linearize v(rfp) v(rfn)
let n=length(time)
let vd=v(rfp)[n-1000,n-1]-v(rfn)[n-1000,n-1]
let tw=time[n-1000,n-1]
let amp=dftamp(vd,tw)
set a00=$&amp
ac lin 1 2.42e9 2.42e9
let ac=abs(v(rfp)-v(rfn))
set c00=$&ac

* ---- -3 dB (a0=1, a1=0)
alter va0 dc=$vddv
tran 4.1322314p 6.2n 0 2p
linearize v(rfp) v(rfn)
let n=length(time)
let vd=v(rfp)[n-1000,n-1]-v(rfn)[n-1000,n-1]
let tw=time[n-1000,n-1]
let amp=dftamp(vd,tw)
set a10=$&amp
ac lin 1 2.42e9 2.42e9
let ac=abs(v(rfp)-v(rfn))
set c10=$&ac

* ---- -6 dB (a0=0, a1=1)
alter va0 dc=0
alter va1 dc=$vddv
tran 4.1322314p 6.2n 0 2p
linearize v(rfp) v(rfn)
let n=length(time)
let vd=v(rfp)[n-1000,n-1]-v(rfn)[n-1000,n-1]
let tw=time[n-1000,n-1]
let amp=dftamp(vd,tw)
set a01=$&amp
ac lin 1 2.42e9 2.42e9
let ac=abs(v(rfp)-v(rfn))
set c01=$&ac

* ---- -9 dB (a0=1, a1=1)
alter va0 dc=$vddv
tran 4.1322314p 6.2n 0 2p
linearize v(rfp) v(rfn)
let n=length(time)
let vd=v(rfp)[n-1000,n-1]-v(rfn)[n-1000,n-1]
let tw=time[n-1000,n-1]
let amp=dftamp(vd,tw)
set a11=$&amp
ac lin 1 2.42e9 2.42e9
let ac=abs(v(rfp)-v(rfn))
set c11=$&ac

* port differential amplitude, peak (V), by the transient's DFT and by AC
echo "port_0db_v = $a00"
echo "port_3db_v = $a10"
echo "port_6db_v = $a01"
echo "port_9db_v = $a11"
echo "port_0db_ac_v = $c00"
echo "port_3db_ac_v = $c10"
echo "port_6db_ac_v = $c01"
echo "port_9db_ac_v = $c11"
let err3=20*log10($a10/$a00)+3
let err6=20*log10($a01/$a00)+6
let err9=20*log10($a11/$a00)+9
let acerr3=20*log10($c10/$c00)+3
let acerr6=20*log10($c01/$c00)+6
let acerr9=20*log10($c11/$c00)+9
* insertion loss at 0 dB: port voltage against the matched port voltage (25 mV)
let il_db=20*log10($a00/0.025)
let worst=max(abs(err3),max(abs(err6),abs(err9)))
print err3 err6 err9 worst il_db
print acerr3 acerr6 acerr9

* ---- off capacitance per RF pin: tone low, tone source silent, 1 V AC into outp
alter va0 dc=0
alter va1 dc=0
alter vto dc=0
alter vsp ac=0
alter vsn ac=0
alter vprp ac=1
ac lin 1 2.42e9 2.42e9
let coff_ff=1e15*imag(i(vprp)/v(outp))/(2*pi*2.42e9)
let goff_us=1e6*real(i(vprp)/v(outp))
print coff_ff goff_us
* and with tone low
op
let idc_port_tone_low=abs(i(vprp))+abs(i(vprn))
print idc_port_tone_low
.endc
