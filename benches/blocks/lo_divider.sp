lo_divider: division, quadrature, swing, CM, current and start from power-up; free-running frequency with LO2 absent
* Each case starts at power-up: every node at 0 V (tran uic), VDD and IBIAS rising in
* 1 ns; vbd from iq_bias as the pair has it. Ikick, 1 uA into ip from 3 ns to 6 ns,
* stands in for the noise that breaks a symmetric divider's balance on silicon.
.include src/iq_bias.sp
.include src/lo_divider.sp
.include src/lo_buffer.sp

Vdd vdd 0 {vdd} PWL(0 0 1n {vdd})
* the divider's own supply, to read its current
Vmd vdd vddd 0

* IBIAS: 100 uA into the pin through 50 ohm; iq_bias makes vbd, its channel copies into
* ~0.95 V as the tail_mirrors' inputs take them
Iib 0 nib PWL(0 0 1n 100u)
Rib nib ibias 50
Xb ibias ibi ibq vbd vdd 0 iq_bias
Rqi ibi 0 9.5k
Rqq ibq 0 9.5k

* LO2: open-circuit trapezoid, 50 ohm a side, DC 0, 50 ps edges; set per case below
Vsp sp 0 PULSE(-0.15 0.15 0 50p 50p 54.17p 208.33p)
Rsp sp lo2p 50
Vsn sn 0 PULSE(0.15 -0.15 0 50p 50p 54.17p 208.33p)
Rsn sn lo2n 50

Xd lo2p lo2n ip in qp qn vbd vddd 0 lo_divider

* its load: each phase's lo_buffer through 10 fF of wire a side, each buffer into ~20 fF
* of wire and a channel's LO couplers on the quad gates (~0.1 pF a side)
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

Ikick 0 ip PWL(0 0 3n 0 3.1n 1u 6n 1u 6.1n 0)

.control
set noaskquit
* figures over 200 ns to 208 ns of each case: iq_bias brings vbd up in ~80-140 ns from power-up
let tw0 = 200n
let tstop = 208n
let vd = @vdd[dc]
* cases: 4g8 (4.8 GHz, 0.6 Vpp differential, 50% duty), 4g7 and 5g0 (4.70, 5.00 GHz),
* 4g8_0v3 (0.3 Vpp), d49p5 and d50p5 (49.5%, 50.5% duty), and LO2 absent
let fs = vector(7)
let as = vector(7)
let ds = vector(7)
let fs[0] = 4.8g
let fs[1] = 4.7g
let fs[2] = 5.0g
let fs[3] = 4.8g
let fs[4] = 4.8g
let fs[5] = 4.8g
let fs[6] = 4.8g
let as[0] = 0.15
let as[1] = 0.15
let as[2] = 0.15
let as[3] = 0.075
let as[4] = 0.15
let as[5] = 0.15
let as[6] = 0
let ds[0] = 0.5
let ds[1] = 0.5
let ds[2] = 0.5
let ds[3] = 0.5
let ds[4] = 0.495
let ds[5] = 0.505
let ds[6] = 0.5
* made here (the constant plot), so that they outlive each case's plot
let ph50 = 0
let swing = 0
let tin = 0
let tout = 0
let lag = 0
let nbad = 0
let tcur = 0
let going = 0
let nst = 0
let fosc = 0
let idx = 0
repeat 7
  if idx eq 0
    set cn = "4g8"
  end
  if idx eq 1
    set cn = "4g7"
  end
  if idx eq 2
    set cn = "5g0"
  end
  if idx eq 3
    set cn = "4g8_0v3"
  end
  if idx eq 4
    set cn = "d49p5"
  end
  if idx eq 5
    set cn = "d50p5"
  end
  * each side from -a to +a; the duty is the high time of LO2P - LO2N at its crossing
  let f = fs[idx]
  let a = as[idx]
  let am = -a
  let tin = 1/f
  let pw = ds[idx]*tin - 50p
  alter @Vsp[pulse] = [ $&am $&a 0 50p 50p $&pw $&tin ]
  alter @Vsn[pulse] = [ $&a $&am 0 50p 50p $&pw $&tin ]
  save v(ip) v(in) v(qp) v(qn) i(vmd)
  tran 5p $&tstop 0 10p uic
  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  let avi = abs(vi)

  if idx lt 6
    * swing: the least of the four peaks of ip-in and qp-qn
    meas tran m.imax max vi from=$&tw0 to=$&tstop
    meas tran m.imin min vi from=$&tw0 to=$&tstop
    meas tran m.qmax max vq from=$&tw0 to=$&tstop
    meas tran m.qmin min vq from=$&tw0 to=$&tstop
    let s1 = (m.imax - m.imin - abs(m.imax + m.imin))/2
    let s2 = (m.qmax - m.qmin - abs(m.qmax + m.qmin))/2
    let swing = (s1 + s2 - abs(s1 - s2))/2
    * 12 output periods: each within 1% of two LO2 periods (divides); the lag of
    * qp-qn's rising and falling crossings behind ip-in's, in degrees less 90 (phase_err)
    let nbad = 0
    let lag = 0
    let k = 1
    meas tran m.r0 when vi=0 rise=1 from=$&tw0
    let t0 = m.r0
    let tprev = m.r0
    repeat 12
      let k = k + 1
      meas tran m.rk when vi=0 rise=$&k from=$&tw0
      let per = m.rk - tprev
      let nbad = nbad + (abs(per - 2*tin) gt 0.01*2*tin)
      meas tran m.qr when vq=0 rise=1 from=$&tprev
      meas tran m.fi when vi=0 fall=1 from=$&tprev
      let tfi = m.fi
      meas tran m.qf when vq=0 fall=1 from=$&tfi
      let lag = lag + (m.qr - tprev) + (m.qf - tfi)
      let tprev = m.rk
    end
    let tout = (tprev - t0)/12
    let ratio = tin/tout
    let dv = (nbad eq 0) & (swing gt 0.1)
    let phe = 360*(lag/24)/tout - 90
    * start: the earliest ip-in crossing after which every half-period is within 10%
    * of an LO2 period and peaks over half the swing, found going back from 200 ns
    let tcur = t0
    let going = 1
    let nst = 0
    while going eq 1
      let tb = tcur - 1p
      meas tran m.bmax max vi from=0 to=$&tb
      meas tran m.bmin min vi from=0 to=$&tb
      if (m.bmax gt 0) & (m.bmin lt 0)
        meas tran m.tp when vi=0 cross=LAST from=0 to=$&tb
        let tp = m.tp
        let dt = tcur - tp
        meas tran m.pk max avi from=$&tp to=$&tcur
        if (abs(dt - tin) lt 0.1*tin) & (m.pk gt 0.5*swing)
          let tcur = tp
        else
          let going = 0
        end
      else
        let going = 0
      end
      let nst = nst + 1
      if nst gt 1000
        let going = 0
      end
    end
    let start = tcur*1e9
    echo divides_{$cn} = $&dv
    echo ratio_{$cn} = $&ratio
    echo phase_err_{$cn}_deg = $&phe
    echo swing_{$cn}_v = $&swing
    echo start_{$cn}_ns = $&start
    if idx eq 0
      let ph50 = phe
      meas tran m.cmi avg v(ip) from=$&tw0 to=$&tstop
      meas tran m.cmin avg v(in) from=$&tw0 to=$&tstop
      meas tran m.cmq avg v(qp) from=$&tw0 to=$&tstop
      meas tran m.cmqn avg v(qn) from=$&tw0 to=$&tstop
      let cm = (m.cmi + m.cmin + m.cmq + m.cmqn)/4
      let cmd = vd - cm
      let idd = i(vmd)
      meas tran m.idd avg idd from=$&tw0 to=$&tstop
      let idd_ma = m.idd*1e3
      echo out_cm_v = $&cm
      echo out_cm_drop_v = $&cmd
      echo idd_ma = $&idd_ma
    end
    if idx ge 4
      let cost = abs(phe - ph50)
      echo duty_cost_{$cn}_deg = $&cost
    end
  else
    * LO2 absent: the free-running frequency over 4 periods, 0 if ip-in peaks under 50 mV
    meas tran m.pk max avi from=$&tw0 to=$&tstop
    if m.pk gt 0.05
      meas tran m.o1 when vi=0 rise=1 from=$&tw0
      meas tran m.o5 when vi=0 rise=5 from=$&tw0
      let fosc = 4/(m.o5 - m.o1)/1e9
    else
      let fosc = 0
    end
    let pkmv = m.pk*1e3
    echo self_osc_peak_mv = $&pkmv
    echo self_osc_ghz = $&fosc
  end
  destroy all
  let idx = idx + 1
end
.endc
.end
