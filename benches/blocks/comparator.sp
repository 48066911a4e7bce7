comparator bench: decisions, offset, kickback, timing, enable, clear, current
* Run: tools/spicerun benches/blocks/comparator.sp --corner tt -o RUNFOLDER
*      (add --seed N for one fixed-seed mismatch sample)
*
* The comparator under test (xc) is driven as in the IP: each input from an ideal
* source through 30 kohm with 1 pF to vss (the rectifier's RC filter), CLK 50 MHz
* from a kit buf_2 driven through 50 ohm with 100 ps edges, ten from a kit buf_2,
* and out loaded by a kit buf_2. A kit flip-flop clocked on CLK's falling edge
* reads out as the sequencer does (q).
*
* The undisturbed input: a replica of each source network (same source, same
* resistor, same 1 pF) loaded by a second comparator held off (xr, ten low, the
* same input capacitance as xc in precharge). Its nodes rp/rm are where xc's inputs
* would be without kickback; offsets are referred to rp-rm, so the RC lag of the
* slow ramps cancels and what is left of the source impedance is the kickback.
*
* Parts, repeated at input common mode 0.6, 0.9 and 1.2 V:
*  A. function (30 kohm sources): 3 cycles with ten low, then ten high with the
*     differential +2, -2, +2, -2 mV held 8 cycles each. Figures: the decision at
*     the last cycle of each hold, decision time (StrongARM outputs 0.9 V apart),
*     out valid time, out with ten low, supply current with ten low and high,
*     kickback at the inputs (differential and common mode, peak in a cycle).
*  B. clear (50 ohm sources, so the inputs step at once): two decisions at +2 mV,
*     then the inputs exactly equal for three decisions: out must read 0.
*  C. offset: a coarse ramp of the differential (-8..+8 mV, 0.5 mV a cycle, 50 ohm)
*     finds the flip point; then a fine ramp up and down across it (0.1 mV a
*     cycle) with 50 ohm sources (the comparator alone) and with 30 kohm sources
*     (the comparator with its kickback into the filters). Threshold = mean of the
*     up and down flip points; hysteresis = up minus down; kickback shift =
*     threshold(30 kohm) - threshold(50 ohm).

.include src/comparator.sp

.param rsrc=30k

* ---- supplies: the comparator's own (measured) and the bench cells' ------------
Vddc vddc 0 {vdd}
Vddb vddb 0 {vdd}

* ---- CLK: 50 MHz, first rising edge at 5 ns, 100 ps edges, 50 ohm, kit buf_2 ----
Vclks clks 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Rclks clks clkin 50
Xbclk clkin 0 0 vddb vddb clk sky130_fd_sc_hd__buf_2
* ---- ten from a kit buf_2 (waveform set per part) ------------------------------
Vtens tens 0 pwl(0 0 1u 0)
Rtens tens tenin 50
Xbten tenin 0 0 vddb vddb ten sky130_fd_sc_hd__buf_2

* ---- inputs: ideal sources (waveforms set per part) through the filters ---------
Vsp sp 0 pwl(0 0.9 1u 0.9)
Vsm sm 0 pwl(0 0.9 1u 0.9)
Rsp sp inp {rsrc}
Rsm sm inm {rsrc}
Cfp inp 0 1p
Cfm inm 0 1p
* replica filters, loaded by an idle comparator: the undisturbed inputs
Rrp sp rp {rsrc}
Rrm sm rm {rsrc}
Crp rp 0 1p
Crm rm 0 1p
Xr rp rm 0 outr 0 vddc 0 comparator

* ---- the comparator under test and its load ------------------------------------
Xc inp inm clk out ten vddc 0 comparator
Xbout out 0 0 vddb vddb outb sky130_fd_sc_hd__buf_2
* the sequencer's read: a flip-flop on CLK's falling edge
Xclkn clk 0 0 vddb vddb clkn sky130_fd_sc_hd__inv_1
Xff clkn out 0 0 vddb vddb q sky130_fd_sc_hd__dfxtp_1

.control
set noaskquit
let vd = @vddc[dc]
let T = 20n
let td = 5n
let cms = vector(3)
let cms[0] = 0.6
let cms[1] = 0.9
let cms[2] = 1.2
* results, one entry a common mode
let dec_ok = vector(3)
let tdec_p = vector(3)
let tdec_m = vector(3)
let tval = vector(3)
let vout_off = vector(3)
let i_off = vector(3)
let i_on = vector(3)
let kd_pk = vector(3)
let kc_pk = vector(3)
let kc_mean = vector(3)
let clr_ok = vector(3)
let vclr = vector(3)
let thr_lo = vector(3)
let hys_lo = vector(3)
let thr_hi = vector(3)
let hys_hi = vector(3)
let kshift = vector(3)
let ctr = 0
let idx = 0
repeat 3
  let cm = cms[idx]
  echo
  echo "=== common mode $&cm V ==="

  * ------------------------------------------------------------ A. function
  alter Rsp = 30k
  alter Rsm = 30k
  alter Rrp = 30k
  alter Rrm = 30k
  * ten rises at 62 ns (after the edges at 5, 25, 45 ns, before the one at 65 ns)
  alter @Vtens[pwl] = [ 0 0 62n 0 62.1n $&vd 1u $&vd ]
  * holds change at 5 ns past an edge: +2 mV to 185 ns, -2 to 345, +2 to 505, -2 to 665
  let dh = 1m
  let pwp = vector(18)
  let pwm = vector(18)
  let tb = vector(9)
  let tb[0] = 0
  let tb[1] = 185n
  let tb[2] = 185.1n
  let tb[3] = 345n
  let tb[4] = 345.1n
  let tb[5] = 505n
  let tb[6] = 505.1n
  let tb[7] = 665n
  let tb[8] = 665.1n
  let sg = vector(9)
  let sg[0] = 1
  let sg[1] = 1
  let sg[2] = -1
  let sg[3] = -1
  let sg[4] = 1
  let sg[5] = 1
  let sg[6] = -1
  let sg[7] = -1
  let sg[8] = -1
  let j = 0
  repeat 9
    let pwp[2*j] = tb[j]
    let pwm[2*j] = tb[j]
    let pwp[2*j+1] = cm + sg[j]*dh
    let pwm[2*j+1] = cm - sg[j]*dh
    let j = j + 1
  end
  alter @Vsp[pwl] = pwp
  alter @Vsm[pwl] = pwm
  save v(clk) v(ten) v(out) v(q) v(inp) v(inm) v(rp) v(rm) v(xc.on) v(xc.op) i(vddc)
  tran 10p 705n
  * decisions read at CLK's falling edge of the last cycle of each hold
  * (edges at 165, 325, 485, 645 ns; read at +10 ns)
  meas tran d1 find v(out) at=175.5n
  meas tran d2 find v(out) at=335.5n
  meas tran d3 find v(out) at=495.5n
  meas tran d4 find v(out) at=655.5n
  let ok = (d1 gt vd/2) & (d2 lt vd/2) & (d3 gt vd/2) & (d4 lt vd/2)
  let dec_ok[idx] = ok
  echo "decisions +2/-2/+2/-2 mV: $&d1 $&d2 $&d3 $&d4 V (ok=$&ok)"
  * decision time: from CLK (0.9 V) to the StrongARM outputs 0.9 V apart
  meas tran tck1 when v(clk)=0.9 rise=1 from=164n
  meas tran tsa1 when v(xc.op,xc.on)=0.9 rise=1 from=164n
  meas tran tck2 when v(clk)=0.9 rise=1 from=324n
  meas tran tsa2 when v(xc.on,xc.op)=0.9 rise=1 from=324n
  let tdec_p[idx] = tsa1 - tck1
  let tdec_m[idx] = tsa2 - tck2
  * out valid: its last crossing in the cycle of a 1 after a 1 (it is cleared first)
  meas tran tov when v(out)=0.9 cross=LAST from=164n to=184n
  let tval[idx] = tov - tck1
  * ten low: out and the supply current over the first three cycles
  meas tran vo_off max v(out) from=1n to=60n
  meas tran io_off avg i(vddc) from=2n to=62n
  meas tran io_on avg i(vddc) from=105n to=185n
  let vout_off[idx] = vo_off
  let i_off[idx] = -io_off
  let i_on[idx] = -io_on
  * kickback over two cycles of a steady hold (+2 mV, 125..165 ns): input
  * minus the undisturbed replica, differential and common mode
  let kdiff = v(inp) - v(inm) - v(rp) + v(rm)
  let kcm = (v(inp) + v(inm) - v(rp) - v(rm))/2
  let kdabs = abs(kdiff)
  let kcabs = abs(kcm)
  meas tran kdpk max kdabs from=125n to=165n
  meas tran kcpk max kcabs from=125n to=165n
  meas tran kcavg avg kcm from=125n to=165n
  let kd_pk[idx] = kdpk
  let kc_pk[idx] = kcpk
  let kc_mean[idx] = kcavg
  wrdata cmp_fn_cm$&idx v(clk) v(out) v(q) v(xc.on) v(xc.op) v(inp) v(inm) v(rp) v(rm) v(ten)
  destroy all

  * ------------------------------------------------------------ B. clear
  alter Rsp = 50
  alter Rsm = 50
  alter Rrp = 50
  alter Rrm = 50
  alter @Vtens[pwl] = [ 0 0 2n 0 2.1n $&vd 1u $&vd ]
  * +2 mV for the edges at 5 and 25 ns, then equal inputs from 30 ns
  let p1 = cm + 1m
  let m1 = cm - 1m
  alter @Vsp[pwl] = [ 0 $&p1 30n $&p1 30.1n $&cm 1u $&cm ]
  alter @Vsm[pwl] = [ 0 $&m1 30n $&m1 30.1n $&cm 1u $&cm ]
  save v(clk) v(out) v(q) v(xc.on) v(xc.op) v(inp) v(inm) v(xc.s) v(xc.q)
  tran 10p 95n
  meas tran c0 find v(out) at=35.5n
  meas tran c1 find v(out) at=55.5n
  meas tran c2 find v(out) at=75.5n
  meas tran c3 find v(out) at=95n
  meas tran c1max max v(out) from=47n to=65n
  let ok = (c0 gt vd/2) & (c1 lt vd/2) & (c2 lt vd/2) & (c3 lt vd/2)
  let clr_ok[idx] = ok
  let vclr[idx] = c1max
  echo "clear: +2 mV reads $&c0, then equal inputs read $&c1 $&c2 $&c3 V (ok=$&ok)"
  wrdata cmp_clr_cm$&idx v(clk) v(out) v(xc.on) v(xc.op) v(xc.s) v(xc.q)
  destroy all

  * ------------------------------------------------------------ C. offset
  * coarse: -8..+8 mV over 32 cycles, 50 ohm (Rs already 50)
  let a0 = -8m
  let a1 = 8m
  let ts = 20n
  let te = ts + 32*T
  let pa = cm + a0/2
  let pb = cm + a1/2
  let ma = cm - a0/2
  let mb = cm - a1/2
  alter @Vsp[pwl] = [ 0 $&pa $&ts $&pa $&te $&pb 2u $&pb ]
  alter @Vsm[pwl] = [ 0 $&ma $&ts $&ma $&te $&mb 2u $&mb ]
  save v(q) v(rp) v(rm)
  let tend = te + 30n
  tran 20p $&tend
  meas tran tq when v(q)=0.9 rise=1 from=$&ts
  let k = floor((tq - td - T/2)/T)
  let tk = td + k*T + 0.2n
  let tk0 = tk - T
  meas tran dk find v(rp,rm) at=$&tk
  meas tran dk0 find v(rp,rm) at=$&tk0
  let ctr = (dk + dk0)/2
  echo "coarse flip point $&ctr V"
  destroy all

  * fine: ctr-1.5 mV .. ctr+1.5 mV in 30 cycles up, hold, 30 cycles down
  let ri = 0
  repeat 2
    if ri eq 0
      alter Rsp = 50
      alter Rsm = 50
      alter Rrp = 50
      alter Rrm = 50
    else
      alter Rsp = 30k
      alter Rsm = 30k
      alter Rrp = 30k
      alter Rrm = 30k
    end
    let a0 = ctr - 1.5m
    let a1 = ctr + 1.5m
    let ts = 60n
    let te = ts + 30*T
    let ts2 = te + 40n
    let te2 = ts2 + 30*T
    let pa = cm + a0/2
    let pb = cm + a1/2
    let ma = cm - a0/2
    let mb = cm - a1/2
    alter @Vsp[pwl] = [ 0 $&pa $&ts $&pa $&te $&pb $&ts2 $&pb $&te2 $&pa 3u $&pa ]
    alter @Vsm[pwl] = [ 0 $&ma $&ts $&ma $&te $&mb $&ts2 $&mb $&te2 $&ma 3u $&ma ]
    save v(q) v(rp) v(rm)
    let tend = te2 + 30n
    tran 20p $&tend
    meas tran tq1 when v(q)=0.9 rise=1 from=$&ts
    let k = floor((tq1 - td - T/2)/T)
    let tk = td + k*T + 0.2n
    let tk0 = tk - T
    meas tran du find v(rp,rm) at=$&tk
    meas tran du0 find v(rp,rm) at=$&tk0
    meas tran tq0 when v(q)=0.9 fall=1 from=$&ts2
    let k = floor((tq0 - td - T/2)/T)
    let tk = td + k*T + 0.2n
    let tk0 = tk - T
    meas tran dd find v(rp,rm) at=$&tk
    meas tran dd0 find v(rp,rm) at=$&tk0
    let up = (du + du0)/2
    let dn = (dd + dd0)/2
    let thr = (up + dn)/2
    let hys = up - dn
    if ri eq 0
      let thr_lo[idx] = thr
      let hys_lo[idx] = hys
      echo "50 ohm sources: flip up $&up, down $&dn, threshold $&thr, hysteresis $&hys V"
    else
      let thr_hi[idx] = thr
      let hys_hi[idx] = hys
      echo "30 kohm sources: flip up $&up, down $&dn, threshold $&thr, hysteresis $&hys V"
    end
    destroy all
    let ri = ri + 1
  end
  let kshift[idx] = thr_hi[idx] - thr_lo[idx]
  let idx = idx + 1
end

* ---------------------------------------------------------------- summary
echo
echo "=== summary (CM 0.6, 0.9, 1.2 V) ==="
let tdec_p_ns = tdec_p*1e9
let tdec_m_ns = tdec_m*1e9
let tval_ns = tval*1e9
let i_off_ua = i_off*1e6
let i_on_ua = i_on*1e6
let kd_mv = kd_pk*1e3
let kc_mv = kc_pk*1e3
let kcm_mv = kc_mean*1e3
let os50_mv = thr_lo*1e3
let os30k_mv = thr_hi*1e3
let hys50_mv = hys_lo*1e3
let hys30k_mv = hys_hi*1e3
let kshift_mv = kshift*1e3
print dec_ok clr_ok tdec_p_ns tdec_m_ns tval_ns vout_off vclr
print i_off_ua i_on_ua kd_mv kc_mv kcm_mv
print os50_mv os30k_mv hys50_mv hys30k_mv kshift_mv
let fail = 3 - sum(dec_ok) + 3 - sum(clr_ok)
echo "functional failures: $&fail"
.endc
