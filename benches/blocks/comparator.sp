comparator bench: decisions, offset and hysteresis, kickback, timing, current, clear
* Run: signoff sim signoff/bielt.toml comparator --corner tt --out RUNFOLDER
*      (add --seed N for one fixed-seed mismatch sample)
*
* The comparator under test (xc) is driven as in the IP: each input from an ideal
* source through the rectifier's output filter, two RC sections of 15 kohm and 1 pF
* (30 kohm in all, 1 pF at the comparator's pin; ideal R and C at their typical
* values, so the corners move the comparator alone), CLK 50 MHz from a kit buf_2
* driven through 50 ohm with 100 ps edges, ten from a kit buf_2, out loaded by a kit
* buf_2.
* A kit flip-flop clocked on CLK's falling edge reads out as the sequencer does (q).
* inp stands for the rectifier's out and inm for its threshold thr, so a differential
* here is out - thr.
*
* The undisturbed input: a replica of each source network (same source, resistors
* and capacitors) loaded by a second comparator held off (xr: ten low, so it sits in
* precharge, the load xc shows between its evaluations; own supply, not measured).
* Its nodes rp/rm are where xc's inputs would be without kickback. Kickback is xc's
* input minus the replica node; offsets are referred to rp - rm, so the lag of the
* filters on a ramp cancels and what is left is the comparator with its kickback.
*
* Timing: CLK's source rises at 5 ns + k*20 ns (evaluation k), falls 10 ns later.
*
* Parts, each at input common mode 0.6, 0.9 and 1.2 V, all through the filters:
*  A. offset and hysteresis: ten high from 2 ns. A coarse ramp of the source
*     differential, -12 .. +12 mV over 32 evaluations after 4 held and back down
*     over 32, finds the flip point (ctr, the mean of the flip up and the flip down,
*     so that the lag of the loaded inputs on this fast ramp cancels); then a fine
*     ramp up and down across it (ctr -1.5 .. ctr +1.5 mV,
*     0.06 mV an evaluation, after 4 held) finds the flip up (first evaluation read
*     1) and the flip down (first read 0), each the mean of rp - rm at that
*     evaluation and the one before. Offset = mean of the two, hysteresis = up minus
*     down (negative: the kickback a decision leaves favours the other decision next
*     time, so near the threshold the decisions alternate; positive: they stick).
*     ramp_ok: q read 0 before each ramp up and 1 before each ramp down.
*  B. function: 3 cycles with ten low, then ten high (from 62 ns). The source
*     differential is held about the offset found in A: offset +2, -2, +2, -2 mV
*     and the offset itself (6, 8, 8, 8 and 5 evaluations), so that whatever the
*     offset of a mismatch sample every figure below has decisions of both signs to
*     measure; then at +2 and -2 mV absolute (6 evaluations each). Figures:
*     - dec_p2mv/dec_m2mv: q (the sequencer's read) at the last evaluation of the
*       absolute +2 and -2 mV holds; mrg_ok: q right at the last evaluation of each
*       offset +-2 mV hold;
*     - clear: each evaluation's own decision is read off the latch outputs just
*       before the precharge (op - on > vdd/2: 1, < -vdd/2: 0, between: unresolved,
*       which must read 0); q must equal it in every evaluation with ten high, so a 1
*       is never held into an evaluation that resolves 0 or not at all, while a 1
*       that an evaluation at the threshold resolves by itself is legitimate.
*       clr_err counts the evaluations where q differs, clr_n10 the 1 -> 0 changes
*       seen (at least 2), clr_unresolved the evaluations left unresolved;
*     - t_sa1/t_sa0: CLK (0.9 V) to the latch outputs 0.9 V apart, in a steady
*       1 and a steady 0 evaluation; t_co1: CLK to the last instant out is below
*       0.9 V in a 1 after a 1 (the clear may drop out first; 0 if it never dips
*       below 0.9 V), so this is when a 1 is valid; t_co0: CLK to out falling
*       through 0.9 V in the first 0 after a 1;
*     - every evaluation, of the fine ramps in A (0..105) and of B with ten high:
*       unresolved, the count of those left unresolved 9.6 ns after CLK's source
*       edge (as in clear); t_co_worst_ns, the latest that out settles after CLK,
*       as the last instant (to within a time step) out is on the other side of
*       0.9 V from the value it holds at the end of that evaluation's cycle (0 for
*       an out that does not move); t_co_ok: t_co_worst below 9 ns, since the
*       sequencer reads out at CLK's falling edge, 10 ns after the rise, through a
*       kit buffer into a flip-flop with its setup;
*     - out_off: max of out with ten low; i_off: supply current with ten low, at the
*       operating point (DC) and averaged over 3 CLK cycles; i_on: averaged over 16
*       cycles with ten high at 50 MHz (8 decisions of each sign);
*     - kickback, as input minus replica, late in an 8-evaluation hold (periodic
*       steady state): kpk_p/kpk_m, peak on inp and on inm over the cycle of its 7th
*       evaluation; kpk_d, peak of the differential (in mV of out - thr);
*       kres_p/kres_m/kres_d, what the evaluations have left at the instant of the
*       8th (the net charge of the previous evaluations on the source network), on
*       each input and differentially, after 1s (kres_*1) and after 0s (kres_*0).
*
* Closing lines: functional_failures counts the ramps, the decisions about the
* offset, the clears, the unresolved evaluations and the late outs (t_co_ok) that
* went wrong over the three common modes;
* abs_decision_failures the absolute +-2 mV decisions that went wrong (a mismatch
* sample's offset can exceed 2 mV, so these are figures, not bench faults).
*
* Every figure is printed as `name = number`, the common mode in the name (cm06, cm09,
* cm12), in mV, ns and uA; the raw measures behind them are named m.* so that their
* lines do not read as figures.

.include src/comparator.sp

.param rsec=15k

* ---- supplies: the comparator's own (measured), the replica's and the bench's ----
Vddc vddc 0 {vdd}
Vddr vddr 0 {vdd}
Vddb vddb 0 {vdd}

* ---- CLK: 50 MHz, first rising edge at 5 ns, 100 ps edges, 50 ohm, kit buf_2 ----
Vclks clks 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Rclks clks clkin 50
Xbclk clkin 0 0 vddb vddb clk sky130_fd_sc_hd__buf_2
* ---- ten from a kit buf_2 (waveform set per part) ------------------------------
Vtens tens 0 pwl(0 0 1u 0)
Rtens tens tenin 50
Xbten tenin 0 0 vddb vddb ten sky130_fd_sc_hd__buf_2

* ---- inputs: ideal sources (waveforms set per part) through two RC sections ------
Vsp sp 0 pwl(0 0.9 1u 0.9)
Vsm sm 0 pwl(0 0.9 1u 0.9)
R1p sp fp {rsec}
C1p fp 0 1p
R2p fp inp {rsec}
C2p inp 0 1p
R1m sm fm {rsec}
C1m fm 0 1p
R2m fm inm {rsec}
C2m inm 0 1p
* replica networks, loaded by an idle comparator: the undisturbed inputs
Rr1p sp frp {rsec}
Cr1p frp 0 1p
Rr2p frp rp {rsec}
Cr2p rp 0 1p
Rr1m sm frm {rsec}
Cr1m frm 0 1p
Rr2m frm rm {rsec}
Cr2m rm 0 1p
Xr rp rm 0 outr 0 vddr 0 comparator

* ---- the comparator under test and its load ------------------------------------
Xc inp inm clk out ten vddc 0 comparator
Xbout out 0 0 vddb vddb outb sky130_fd_sc_hd__buf_2
* the sequencer's read: a flip-flop on CLK's falling edge
Xclkn clk 0 0 vddb vddb clkn sky130_fd_sc_hd__inv_1
Xff clkn out 0 0 vddb vddb q sky130_fd_sc_hd__dfxtp_1

.control
set noaskquit
* Accuracy. With mismatch, a decision at 1.2 V common mode is a race of a few hundred
* ps between the input pair and the latch, and the default reltol (1e-3) lets the
* integration error of the two halves differ: one tt mismatch sample's offset read
* 5.6, 8.0 and 3.8 mV at largest steps of 100, 50 and 20 ps. At reltol 1e-4 it reads
* 4.10, 4.17 and 4.14 mV (4.16 mV at 1e-3 and 10 ps), so reltol 1e-4 and 100 ps:
* against 50 ps, times within 1 %, kickback within 0.1 mV, residues within 0.03 mV.
option reltol=1e-4
set tstep = 100p
let vd = @vddc[dc]
let hv = vd/2
let T = 20n
let cms = vector(3)
let cms[0] = 0.6
let cms[1] = 0.9
let cms[2] = 1.2
* made here (the constant plot), so that they outlive each analysis's plot
let nfail = 0
let nabs = 0
let tclk = 0
let unres_a = 0
let tcow_a = 0
let ctr = 0
let cst = 0
let ofsv = 0
let idx = 0
repeat 3
  let cm = cms[idx]
  if idx eq 0
    set cn = cm06
  end
  if idx eq 1
    set cn = cm09
  end
  if idx eq 2
    set cn = cm12
  end
  echo
  echo "=== common mode $&cm V ($cn) ==="

  * ------------------------------------------------------------ A. offset
  alter @Vtens[pwl] = [ 0 0 2n 0 2.1n $&vd 1u $&vd ]
  * coarse: -12 mV held for evaluations 0..3, then +0.75 mV an evaluation to +12 mV,
  * held 2, and back to -12 mV. The centre is the mean of the flip up and the flip
  * down: the comparator's inputs lag the replica's on a ramp (the evaluating input
  * pair loads its RC source more than the idle one), by 1-2 mV at 0.75 mV an
  * evaluation, which a one-way ramp took for offset (the fine ramps then started
  * on the wrong side of the flip, ramp_ok 0); up and down, the lag cancels.
  let a0 = -12m
  let a1 = 12m
  let ts = 80n
  let te = ts + 32*T
  let ts2 = te + 2*T
  let te2 = ts2 + 32*T
  let pa = cm + a0/2
  let pb = cm + a1/2
  let ma = cm - a0/2
  let mb = cm - a1/2
  alter @Vsp[pwl] = [ 0 $&pa $&ts $&pa $&te $&pb $&ts2 $&pb $&te2 $&pa 3u $&pa ]
  alter @Vsm[pwl] = [ 0 $&ma $&ts $&ma $&te $&mb $&ts2 $&mb $&te2 $&ma 3u $&ma ]
  save v(q) v(rp) v(rm) v(clk)
  let tend = te2 + 20n
  tran $tstep $&tend
  let dr = v(rp) - v(rm)
  * the CLK buffer's delay: CLK through 0.9 V after its source's edge
  meas tran m.tclk when v(clk)=0.9 rise=1 from=4n to=10n
  let tclk = m.tclk - 5n
  meas tran m.qs find v(q) at=$&ts
  meas tran m.tq when v(q)=0.9 rise=1 from=$&ts
  let k = floor((m.tq - 5n)/T)
  let tk = 5n + k*T + 0.2n
  let tk0 = tk - T
  meas tran m.dk find dr at=$&tk
  meas tran m.dk0 find dr at=$&tk0
  meas tran m.qs2 find v(q) at=$&ts2
  meas tran m.tq2 when v(q)=0.9 fall=1 from=$&ts2
  let k = floor((m.tq2 - 5n)/T)
  let tk = 5n + k*T + 0.2n
  let tk0 = tk - T
  meas tran m.dk2 find dr at=$&tk
  meas tran m.dk20 find dr at=$&tk0
  let ctr = (m.dk + m.dk0 + m.dk2 + m.dk20)/4
  let ctr_mv = ctr*1e3
  let cst = (m.qs lt hv) & (m.qs2 gt hv)
  echo {$cn}_coarse_mv = $&ctr_mv
  destroy all

  * fine: ctr -1.5 mV held for evaluations 0..3, ramp to ctr +1.5 mV over 50
  * evaluations (0.06 mV each), held 2, ramp back over 50
  let a0 = ctr - 1.5m
  let a1 = ctr + 1.5m
  let ts = 80n
  let te = ts + 50*T
  let ts2 = te + 2*T
  let te2 = ts2 + 50*T
  let pa = cm + a0/2
  let pb = cm + a1/2
  let ma = cm - a0/2
  let mb = cm - a1/2
  alter @Vsp[pwl] = [ 0 $&pa $&ts $&pa $&te $&pb $&ts2 $&pb $&te2 $&pa 3u $&pa ]
  alter @Vsm[pwl] = [ 0 $&ma $&ts $&ma $&te $&mb $&ts2 $&mb $&te2 $&ma 3u $&ma ]
  save v(q) v(rp) v(rm) v(out) v(xc.op) v(xc.on)
  let tend = te2 + 20n
  tran $tstep $&tend
  let dr = v(rp) - v(rm)
  * every evaluation of the fine ramps (0..105): resolved, and when out settled
  let dsa = v(xc.op) - v(xc.on)
  let ofin = v(out) gt hv
  let nunres = 0
  let tcow = 0
  let k = 0
  repeat 106
    let tsa = 5n + k*T + 9.6n
    let tfin = 5n + k*T + 19.4n
    let tc = 5n + k*T + tclk
    meas tran m.sak find dsa at=$&tsa
    meas tran m.ofk find v(out) at=$&tfin
    let nunres = nunres + (abs(m.sak) lt hv)
    let wr = time * (ofin ne (m.ofk gt hv))
    meas tran m.twk max wr from=$&tc to=$&tfin
    let tco = m.twk - tc
    if tco gt tcow
      let tcow = tco
    end
    let k = k + 1
  end
  let unres_a = nunres
  let tcow_a = tcow
  * the ramps must start on the far side of the flip: q 0 before the ramp up, 1
  * before the ramp down
  meas tran m.qs1 find v(q) at=$&ts
  meas tran m.qs2 find v(q) at=$&ts2
  meas tran m.tq1 when v(q)=0.9 rise=1 from=$&ts
  let k = floor((m.tq1 - 5n)/T)
  let tk = 5n + k*T + 0.2n
  let tk0 = tk - T
  meas tran m.du find dr at=$&tk
  meas tran m.du0 find dr at=$&tk0
  meas tran m.tq0 when v(q)=0.9 fall=1 from=$&ts2
  let k = floor((m.tq0 - 5n)/T)
  let tk = 5n + k*T + 0.2n
  let tk0 = tk - T
  meas tran m.dd find dr at=$&tk
  meas tran m.dd0 find dr at=$&tk0
  let up = 1e3*(m.du + m.du0)/2
  let dn = 1e3*(m.dd + m.dd0)/2
  let ofs = (up + dn)/2
  let hys = up - dn
  let ofsv = ofs*1e-3
  let rok = cst & (m.qs1 lt hv) & (m.qs2 gt hv)
  echo {$cn}_flip_up_mv = $&up
  echo {$cn}_flip_down_mv = $&dn
  echo {$cn}_offset_mv = $&ofs
  echo {$cn}_hysteresis_mv = $&hys
  echo {$cn}_ramp_ok = $&rok
  let nfail = nfail + (rok eq 0)
  destroy all

  * ------------------------------------------------------------ B. function
  * ten rises at 62 ns (after the evaluations at 5, 25, 45 ns, before the one at 65)
  alter @Vtens[pwl] = [ 0 0 62n 0 62.1n $&vd 2u $&vd ]
  * holds change in mid precharge (15 ns after a rise). About the offset: +2 mV for
  * evaluations 3..8, -2 for 9..16, +2 for 17..24, -2 for 25..32, 0 for 33..37;
  * absolute: +2 mV for 38..43, -2 mV for 44..49
  let dh = 2m
  let tb = vector(14)
  let lv = vector(14)
  let tb[0] = 0
  let lv[0] = ofsv + dh
  let tb[1] = 180n
  let lv[1] = ofsv + dh
  let tb[2] = 180.1n
  let lv[2] = ofsv - dh
  let tb[3] = 340n
  let lv[3] = ofsv - dh
  let tb[4] = 340.1n
  let lv[4] = ofsv + dh
  let tb[5] = 500n
  let lv[5] = ofsv + dh
  let tb[6] = 500.1n
  let lv[6] = ofsv - dh
  let tb[7] = 660n
  let lv[7] = ofsv - dh
  let tb[8] = 660.1n
  let lv[8] = ofsv
  let tb[9] = 760n
  let lv[9] = ofsv
  let tb[10] = 760.1n
  let lv[10] = dh
  let tb[11] = 880n
  let lv[11] = dh
  let tb[12] = 880.1n
  let lv[12] = -dh
  let tb[13] = 2u
  let lv[13] = -dh
  let pwp = vector(28)
  let pwm = vector(28)
  let j = 0
  repeat 14
    let pwp[2*j] = tb[j]
    let pwm[2*j] = tb[j]
    let pwp[2*j+1] = cm + lv[j]/2
    let pwm[2*j+1] = cm - lv[j]/2
    let j = j + 1
  end
  alter @Vsp[pwl] = pwp
  alter @Vsm[pwl] = pwm
  save v(clk) v(out) v(q) v(xc.on) v(xc.op) v(inp) v(inm) v(rp) v(rm) i(vddc)
  tran $tstep 1005n
  let dsa = v(xc.op) - v(xc.on)
  let ep = v(inp) - v(rp)
  let em = v(inm) - v(rm)
  let ed = ep - em
  let epa = abs(ep)
  let ema = abs(em)
  let eda = abs(ed)
  let idd = -i(vddc)

  * decisions, read from q 15 ns after the rise (5 ns after the sequencer's sampling
  * edge): offset +-2 mV at evaluations 8, 16, 24, 32; absolute +-2 mV at 43, 49
  meas tran m.qd1 find v(q) at=180n
  meas tran m.qd2 find v(q) at=340n
  meas tran m.qd3 find v(q) at=500n
  meas tran m.qd4 find v(q) at=660n
  meas tran m.qdp find v(q) at=880n
  meas tran m.qdm find v(q) at=1000n
  let mok = (m.qd1 gt hv) & (m.qd2 lt hv) & (m.qd3 gt hv) & (m.qd4 lt hv)
  let bp = m.qdp gt hv
  let bm = m.qdm gt hv
  let dok = bp & (bm eq 0)
  echo {$cn}_mrg_ok = $&mok
  echo {$cn}_dec_p2mv = $&bp
  echo {$cn}_dec_m2mv = $&bm
  echo {$cn}_dec_ok = $&dok

  * clear: every evaluation with ten high (3..49), q against the latch's decision
  let nerr = 0
  let n10 = 0
  let nunres = 0
  let prev = 0
  let k1st0 = -1
  let ofin = v(out) gt hv
  let tcow = 0
  let k = 3
  repeat 47
    let tsa = 5n + k*T + 9.6n
    let tqr = 5n + k*T + 15n
    let tfin = 5n + k*T + 19.4n
    let tc = 5n + k*T + tclk
    meas tran m.sak find dsa at=$&tsa
    meas tran m.qk find v(q) at=$&tqr
    meas tran m.ofk find v(out) at=$&tfin
    let wr = time * (ofin ne (m.ofk gt hv))
    meas tran m.twk max wr from=$&tc to=$&tfin
    let tco = m.twk - tc
    if tco gt tcow
      let tcow = tco
    end
    let bq = m.qk gt hv
    let bs = m.sak gt hv
    let unres = abs(m.sak) lt hv
    let nunres = nunres + unres
    let nerr = nerr + (bq ne bs)
    if (prev eq 1) & (bs eq 0)
      let n10 = n10 + 1
      if k1st0 lt 0
        let k1st0 = k
      end
    end
    let prev = bs
    let k = k + 1
  end
  let cok = (nerr eq 0) & (n10 ge 2)
  echo {$cn}_clr_err = $&nerr
  echo {$cn}_clr_n10 = $&n10
  echo {$cn}_clr_unresolved = $&nunres
  echo {$cn}_clr_ok = $&cok
  * every evaluation of the fine ramps and of part B: unresolved ones, and the latest
  * that out settled after CLK (ns); the sequencer reads out at CLK's fall, 10 ns
  * after the rise, through a kit buffer into a flip-flop: out must settle by 9 ns
  let unres = unres_a + nunres
  let tcow = tcow*1e9
  let tcow_a = tcow_a*1e9
  let tco_worst = (tcow + tcow_a + abs(tcow - tcow_a))/2
  let tok = tco_worst lt 9
  echo {$cn}_unresolved = $&unres
  echo {$cn}_t_co_worst_ns = $&tco_worst
  echo {$cn}_t_co_ok = $&tok
  let nfail = nfail + (unres gt 0) + (tok eq 0)

  * timing. Steady 1: evaluation 24 (485 ns); steady 0: evaluation 32 (645 ns);
  * first 0 after a 1: k1st0
  meas tran m.tc1 when v(clk)=0.9 rise=1 from=484n to=490n
  meas tran m.ts1 when dsa=0.9 rise=1 from=484n to=495n
  let wlo = time * (v(out) lt hv)
  meas tran m.to1 max wlo from=484n to=504.4n
  meas tran m.tc0 when v(clk)=0.9 rise=1 from=644n to=650n
  meas tran m.ts0 when dsa=-0.9 fall=1 from=644n to=655n
  let tk0 = 5n + k1st0*T - 1n
  let tk1 = tk0 + 6n
  let tk2 = tk0 + 11n
  meas tran m.tcf when v(clk)=0.9 rise=1 from=$&tk0 to=$&tk1
  meas tran m.tof when v(out)=0.9 fall=1 from=$&tk0 to=$&tk2
  let t_sa1 = (m.ts1 - m.tc1)*1e9
  let t_sa0 = (m.ts0 - m.tc0)*1e9
  let t_co1 = (m.to1 - m.tc1)*1e9
  if t_co1 lt 0
    let t_co1 = 0
  end
  let t_co0 = (m.tof - m.tcf)*1e9
  echo {$cn}_t_sa1_ns = $&t_sa1
  echo {$cn}_t_sa0_ns = $&t_sa0
  echo {$cn}_t_co1_ns = $&t_co1
  echo {$cn}_t_co0_ns = $&t_co0

  * ten low: out and the supply current; ten high: the current over 16 cycles
  meas tran m.vo_off max v(out) from=1n to=62n
  meas tran m.io_dc find idd at=0
  meas tran m.io_off avg idd from=2n to=62n
  meas tran m.io_on avg idd from=324.5n to=644.5n
  let out_off = m.vo_off*1e3
  let i_off_dc = m.io_dc*1e6
  let i_off = m.io_off*1e6
  let i_on = m.io_on*1e6
  echo {$cn}_out_off_mv = $&out_off
  echo {$cn}_i_off_dc_ua = $&i_off_dc
  echo {$cn}_i_off_ua = $&i_off
  echo {$cn}_i_on_ua = $&i_on

  * kickback: cycle of evaluation 23 (after 1s) and 31 (after 0s); left at the next
  * evaluation's instant (24: 485 ns, 32: 645 ns)
  meas tran m.kp1 max epa from=464.5n to=484.5n
  meas tran m.km1 max ema from=464.5n to=484.5n
  meas tran m.kd1 max eda from=464.5n to=484.5n
  meas tran m.kp0 max epa from=624.5n to=644.5n
  meas tran m.km0 max ema from=624.5n to=644.5n
  meas tran m.kd0 max eda from=624.5n to=644.5n
  meas tran m.rp1 find ep at=485n
  meas tran m.rm1 find em at=485n
  meas tran m.rd1 find ed at=485n
  meas tran m.rp0 find ep at=645n
  meas tran m.rm0 find em at=645n
  meas tran m.rd0 find ed at=645n
  let kpk_p = 1e3*(m.kp1 + m.kp0 + abs(m.kp1 - m.kp0))/2
  let kpk_m = 1e3*(m.km1 + m.km0 + abs(m.km1 - m.km0))/2
  let kpk_d = 1e3*(m.kd1 + m.kd0 + abs(m.kd1 - m.kd0))/2
  let kres_p1 = 1e3*m.rp1
  let kres_m1 = 1e3*m.rm1
  let kres_d1 = 1e3*m.rd1
  let kres_p0 = 1e3*m.rp0
  let kres_m0 = 1e3*m.rm0
  let kres_d0 = 1e3*m.rd0
  echo {$cn}_kpk_p_mv = $&kpk_p
  echo {$cn}_kpk_m_mv = $&kpk_m
  echo {$cn}_kpk_d_mv = $&kpk_d
  echo {$cn}_kres_p1_mv = $&kres_p1
  echo {$cn}_kres_m1_mv = $&kres_m1
  echo {$cn}_kres_d1_mv = $&kres_d1
  echo {$cn}_kres_p0_mv = $&kres_p0
  echo {$cn}_kres_m0_mv = $&kres_m0
  echo {$cn}_kres_d0_mv = $&kres_d0
  let nfail = nfail + (mok eq 0) + (cok eq 0)
  let nabs = nabs + (dok eq 0)
  destroy all
  let idx = idx + 1
end

* functional failures: ramps, decisions about the offset, clear, unresolved evaluations,
* late outs; the absolute +-2 mV
* decisions are counted apart (a mismatch sample's offset may exceed 2 mV)
echo
echo functional_failures = $&nfail
echo abs_decision_failures = $&nabs
.endc
