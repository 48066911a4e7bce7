lo_detect: lo_ok and the detector's difference with LO2 absent or open, at 0.2-0.3 Vpp over 4.70-5.00 GHz and at 0.6 Vpp; settling from ten, current, pin capacitance
.include src/iq_bias.sp
.include src/lo_divider.sp
.include src/lo_buffer.sp
.include src/lo_detect.sp

Vdd vdd 0 {vdd}
* the detector's own supply, to read its current
Vmd vdd vddd 0

* IBIAS: 100 uA through 50 ohm; iq_bias makes vbd, its channel copies into ~0.95 V as the
* tail_mirrors' inputs take them. Each case starts from the operating point.
Iib 0 nib DC 100u
Rib nib ibias 50
Xb ibias ibi ibq vbd vdd 0 iq_bias
Rqi ibi 0 9.5k
Rqq ibq 0 9.5k

* LO2: open-circuit trapezoid, 50 ohm a side, DC 0, 50 ps edges; set per case below
Vsp sp 0 PULSE(-0.15 0.15 0 50p 50p 54.17p 208.33p) AC 0.5
Rsp sp lo2p 50
Vsn sn 0 PULSE(0.15 -0.15 0 50p 50p 54.17p 208.33p) AC 0.5 180
Rsn sn lo2n 50
* the pins' wire to the divider and the detector (as bielt_iq_analog has it)
Cwp lo2p 0 10f
Cwn lo2n 0 10f

* the divider on the pins, each output into a real lo_buffer through 10 fF of wire, each
* buffer into ~20 fF of wire and a channel's LO couplers (~0.1 pF a side)
Xd lo2p lo2n ip in qp qn vbd vdd 0 lo_divider
Clip ip 0 10f
Clin in 0 10f
Clqp qp 0 10f
Clqn qn 0 10f
Xbi ip in bip bin vbd vdd 0 lo_buffer
Xbq qp qn bqp bqn vbd vdd 0 lo_buffer
Cbip bip 0 0.12p
Cbin bin 0 0.12p
Cbqp bqp 0 0.12p
Cbqn bqn 0 0.12p
* the divider's two latches start balanced at the operating point, which a simulation
* keeps: a 10 uA, 100 ps pulse into the master's output tips it, as noise does a real part
Ikick 0 ip PULSE(0 10u 0 20p 20p 100p 1)

* ten from a kit buf_2 driven by a 0/VDD source with 100 ps edges; rises at 20 ns, when the
* divider runs (locked, or free with LO2 absent); set per case below
Vtn tenin 0 PULSE(0 {vdd} 20n 100p 100p 1 2)
Xbt tenin 0 0 vdd vdd ten sky130_fd_sc_hd__buf_2

* the detector, its pins read by 0 V sources; lo_ok into the sequencer's kit buf_1
Vpa lo2p dp 0
Vpb lo2n dn 0
Xdet dp dn ten lo_ok vddd 0 lo_detect
Xlb lo_ok 0 0 vdd vdd lo_okb sky130_fd_sc_hd__buf_1

.control
set noaskquit
let vd = @vdd[dc]
let hv = vd/2
let lo_v = 0.1*vd
let hi_v = 0.9*vd
let tr = 20n
let tstop = 250n
* figures over 200-250 ns: 180 ns after ten's rise (0.3 Vpp settles in under 90 ns)
let tw0 = 200n
* cases: LO2 absent (sources at 0 V), pins open, 0.2 / 0.25 / 0.3 Vpp at 4.70, 4.80,
* 5.00 GHz, 0.6 Vpp at 4.8 GHz; then 0.6 Vpp with ten held low
let fs = vector(11)
let vs = vector(11)
let fs[0] = 4.8g
let fs[1] = 4.8g
let fs[2] = 4.7g
let fs[3] = 4.8g
let fs[4] = 5.0g
let fs[5] = 4.8g
let fs[6] = 4.7g
let fs[7] = 4.8g
let fs[8] = 5.0g
let fs[9] = 4.8g
let fs[10] = 4.8g
let vs[0] = 0
let vs[1] = 0
let vs[2] = 0.2
let vs[3] = 0.2
let vs[4] = 0.2
let vs[5] = 0.25
let vs[6] = 0.3
let vs[7] = 0.3
let vs[8] = 0.3
let vs[9] = 0.6
let vs[10] = 0.6
* made here (the constant plot), so that they outlive each case's plot
let d0v2 = 0
let d0v25 = 0
let d0v3 = 0
let idx = 0
repeat 11
  if idx eq 0
    set cn = "absent"
  end
  if idx eq 1
    set cn = "open"
    alter rsp = 1e12
    alter rsn = 1e12
  end
  if idx eq 2
    set cn = "0v2_4g70"
    alter rsp = 50
    alter rsn = 50
  end
  if idx eq 3
    set cn = "0v2_4g80"
  end
  if idx eq 4
    set cn = "0v2_5g00"
  end
  if idx eq 5
    set cn = "0v25_4g80"
  end
  if idx eq 6
    set cn = "0v3_4g70"
  end
  if idx eq 7
    set cn = "0v3_4g80"
  end
  if idx eq 8
    set cn = "0v3_5g00"
  end
  if idx eq 9
    set cn = "0v6_4g80"
  end
  if idx eq 10
    set cn = "tenlow_0v6"
    alter @Vtn[pulse] = [ 0 0 20n 100p 100p 1 2 ]
  end
  * each side from -a to +a (a = Vpp/4), 50% duty
  let a = vs[idx]/4
  let am = -a
  let tin = 1/fs[idx]
  let pw = tin/2 - 50p
  alter @Vsp[pulse] = [ $&am $&a 0 50p 50p $&pw $&tin ]
  alter @Vsn[pulse] = [ $&a $&am 0 50p 50p $&pw $&tin ]
  save v(lo_ok) v(xdet.s1) v(xdet.s2) i(vmd) v(lo2p) v(lo2n) v(ip) v(in)
  tran 5p $&tstop 0 10p
  * each meas below is used by a later line, so one that finds nothing voids the run
  let dd = v(xdet.s1) - v(xdet.s2)
  let vpin = v(lo2p) - v(lo2n)
  let vi = v(ip) - v(in)
  meas tran m.dif avg dd from=$&tw0 to=$&tstop
  meas tran m.okav avg v(lo_ok) from=$&tw0 to=$&tstop
  meas tran m.pinpp pp vpin from=$&tw0 to=$&tstop
  let diff_mv = 1e3*m.dif
  let pin_vpp = m.pinpp
  let okav = m.okav
  echo lo_ok_{$cn}_v = $&okav
  echo diff_{$cn}_mv = $&diff_mv
  echo pin_vpp_{$cn} = $&pin_vpp
  * lo_ok read as logic: 1 over 90% of VDD over the window and from 1 ns after its rise
  * through VDD/2 to the end; 0 under 10% of VDD over the whole case (before, at and after
  * ten's rise); else 0.5
  meas tran m.okmin min v(lo_ok) from=$&tw0 to=$&tstop
  meas tran m.okmax max v(lo_ok) from=$&tw0 to=$&tstop
  let ok = 0.5
  if m.okmin gt hi_v
    let ok = 1
  end
  if m.okmax lt lo_v
    let ok = 0
  end
  if (idx lt 5) | (idx eq 10)
    * the low cases
    meas tran m.allmax max v(lo_ok) from=0 to=$&tstop
    let allmax_v = m.allmax
    if (ok eq 0) & (m.allmax ge lo_v)
      let ok = 0.5
    end
    echo lo_ok_{$cn}_max_v = $&allmax_v
  end
  if (idx gt 5) & (idx lt 10)
    * the high cases: the time from ten's rise to lo_ok through VDD/2
    meas tran m.tok when v(lo_ok)=$&hv rise=1 from=$&tr
    let tok = m.tok + 1n
    meas tran m.aftmin min v(lo_ok) from=$&tok to=$&tstop
    let tok_ns = 1e9*(m.tok - tr)
    let aftmin_v = m.aftmin
    if (ok eq 1) & (m.aftmin le hi_v)
      let ok = 0.5
    end
    echo lo_ok_{$cn}_min_v = $&aftmin_v
    echo settle_{$cn}_ns = $&tok_ns
  end
  echo lo_ok_{$cn} = $&ok
  if idx lt 2
    * the divider running free: the peak of ip - in over the window
    let avi = abs(vi)
    meas tran m.divpk max avi from=$&tw0 to=$&tstop
    let divpk = m.divpk
    echo div_free_pk_{$cn}_v = $&divpk
  end
  if idx eq 3
    let d0v2 = m.dif
  end
  if idx eq 5
    let d0v25 = m.dif
  end
  if idx eq 7
    let d0v3 = m.dif
  end
  if idx eq 9
    * the current while ten is high, LO2 at 0.6 Vpp
    meas tran m.ion avg i(vmd) from=$&tw0 to=$&tstop
    let ion_ua = 1e6*m.ion
    echo idd_on_ua = $&ion_ua
  end
  if idx eq 10
    * the current while ten is low, LO2 at 0.6 Vpp
    meas tran m.ioff avg i(vmd) from=$&tw0 to=$&tstop
    let ioff_na = 1e9*m.ioff
    echo idd_off_na = $&ioff_na
  end
  destroy all
  let idx = idx + 1
end

* the trip amplitude at 4.8 GHz: where the difference crosses 0, linear between the two
* neighbouring cases of 0.2, 0.25 and 0.3 Vpp (0 if it lies outside them)
let trip = 0
if (d0v2 lt 0) & (d0v25 ge 0)
  let trip = 0.2 + 0.05*d0v2/(d0v2 - d0v25)
end
if (d0v25 lt 0) & (d0v3 ge 0)
  let trip = 0.25 + 0.05*d0v25/(d0v25 - d0v3)
end
echo trip_4g80_vpp = $&trip

* ---- the capacitance the detector adds a pin: LO2 driven differentially (AC 0.5 a side),
* at 4.8 GHz, from the operating point with ten high and with ten low
alter rsp = 50
alter rsn = 50
alter @Vsp[pulse] = [ 0 0 0 50p 50p 54.17p 208.33p ]
alter @Vsn[pulse] = [ 0 0 0 50p 50p 54.17p 208.33p ]
let state = 0
repeat 2
  if state eq 0
    set sn = "on"
    alter @Vtn[pulse] = [ $&vd $&vd 0 100p 100p 1 2 ]
  else
    set sn = "off"
    alter @Vtn[pulse] = [ 0 0 0 100p 100p 1 2 ]
  end
  save i(vpa) i(vpb) v(lo2p) v(lo2n)
  ac lin 1 4.8g 4.8g
  let w = 2*pi*4.8g
  let cp = imag(i(vpa)/v(lo2p))/w
  let cq = imag(i(vpb)/v(lo2n))/w
  let cp_ff = 1e15*cp
  let cn_ff = 1e15*cq
  echo c_pin_p_{$sn}_ff = $&cp_ff
  echo c_pin_n_{$sn}_ff = $&cn_ff
  destroy all
  let state = state + 1
end
.endc
.end
