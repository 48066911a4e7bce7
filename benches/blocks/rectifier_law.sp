* Bielt bench -- rectifier law and threshold
* The rectifier driven by a 20 MHz differential sine through 100 ohm a side (the IF
* followers' output impedance) at 0.7 V DC, ten high (kit buffer), vbn from an ideal
* 25 uA into a diode nfet 2/1 (the bias contract), out and thr loaded by the comparator,
* held in precharge (CLK low, ten high: the load between its decisions). Source
* amplitudes 0..200 mV peak differential, one
* transient each from the operating point; out and thr are averaged over 300-500 ns
* (four IF periods, after the output RC and the input high-pass have settled).
* Amplitudes are read at the rectifier's inputs (IFP-IFN, where the target is set): an
* AC run at 20 MHz first gives the pins' share of the source, hpin (the rectifier's
* input is not a pure capacitance: its bias resistors take a little of the IF).
* Prints hpin_db, then for each amplitude aN (N: the source's peak differential in
* mV) the amplitude at the pins, out - thr, out, thr and the ripple of out; then the threshold amplitude at the pins (out == thr, interpolated in log
* amplitude) in mV and in dB against 26.1 mV, the target (5 dB of tone below the -3 dB
* step at the IF).
* Then the supply current with ten high and low, the input capacitance the IF sees
* (each side, differential drive) with ten low and high, the high-pass corner, the
* gate-over-input division at 20 MHz and the gain stage's gain.
* For the mismatch spread: signoff sim signoff/bielt.toml rectifier_law --seed N.
.include src/rectifier.sp
.include src/comparator.sp
.param amp=0

Vdd vdd 0 {vdd}
* bias contract
Ib vdd vbn 25u
Xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* test enable through a kit buffer
Vten teni 0 {vdd}
Xbt teni 0 0 vdd vdd ten sky130_fd_sc_hd__buf_2
* IF: 20 MHz, amp peak differential, 0.7 V DC, 100 ohm a side
* (AC: 0.5 V a side in opposite phases, for the input and gain checks at the end)
Vip ip 0 dc 0.7 ac 0.5 sin(0.7 {amp/2} 20e6 0 0 0)
Vin in 0 dc 0.7 ac 0.5 180 sin(0.7 {-amp/2} 20e6 0 0 0)
Rip ip inp 100
Rin in inn 100
XR inp inn out thr ten vbn vdd 0 rectifier
* the comparator as the load, CLK held low
* (on its own supply: the bench's currents are the rectifier's, and an operating point
* can leave the comparator's output latch at its metastable point, drawing current)
Vddc vddc 0 {vdd}
Xcl out thr 0 cl_out ten vddc 0 comparator

.control
* the pins' share of the source at 20 MHz (ten high)
ac lin 1 20e6 20e6
let vdd_v=@vdd[dc]
set vddv = "$&vdd_v"
let hpin=abs((v(inp)-v(inn))/(v(ip)-v(in)))
set hpins=$&hpin
let hpin_db=20*log10(hpin)
print hpin_db
set preva=0
set prevd=0
set found=0
foreach a 0 0.01 0.015 0.02 0.022 0.024 0.026 0.028 0.03 0.035 0.04 0.05 0.07 0.1 0.15 0.2
  alterparam amp=$a
  reset
  tran 0.5n 500n 0 0.5n
  let dd=v(out)-v(thr)
  meas tran d avg dd from=300n to=500n
  meas tran o avg v(out) from=300n to=500n
  meas tran t avg v(thr) from=300n to=500n
  meas tran rpl pp v(out) from=300n to=500n
  let dmv=d*1000
  let rmv=rpl*1000
  let asmv=1000*$a
  let apmv=1000*$a*$hpins
  set an="a$&asmv"
  echo "{$an}_pins_mv = $&apmv"
  echo "{$an}_out_thr_mv = $&dmv"
  echo "{$an}_out_v = $&o"
  echo "{$an}_thr_v = $&t"
  echo "{$an}_ripple_pp_mv = $&rmv"
  if (d ge 0) & ($found eq 0) & ($a gt 0)
    let la=ln($preva)+(0-$prevd)/(d-$prevd)*(ln($a)-ln($preva))
    let thr_mv=1000*exp(la)*$hpins
    let thr_db=20*log10(exp(la)*$hpins/0.0261)
    set found=1
    set thr_mv_s=$&thr_mv
    set thr_db_s=$&thr_db
  end
  set preva=$a
  set prevd=$&d
end
* the threshold amplitude (out == thr) at the pins, and against the 26.1 mV target
echo "threshold_pins_mv = $thr_mv_s"
echo "threshold_db = $thr_db_s"

* supply current with ten high (the bias reference's 25 uA taken off)
op
let idd_on_ua=1e6*(-i(vdd))-25
print idd_on_ua
* ten low: no current, high-impedance inputs
alter vten dc=0
op
let idd_off_ua=1e6*(-i(vdd))-25
print idd_off_ua
ac lin 1 5e6 5e6
let cin_off_ff_5meg=real(1e15*imag(-i(vip)/v(inp))/(2*pi*5e6))
print cin_off_ff_5meg
* ten high: input capacitance at the 20 MHz test IF, the gate over the input (MIM /
* gate-capacitance division with the high-pass), its -3 dB corner, and the gain
* stage's gain from the gates (all differential)
alter vten dc=$vddv
ac dec 50 1e5 1e9
let h=db((v(xr.gas)-v(xr.gbs))/(v(inp)-v(inn)))
meas ac hmax max h
let h3=h-hmax+3
meas ac f_highpass when h3=0 cross=1
meas ac gate_over_in_db_20meg find h at=20e6
let g=abs((v(xr.xsig.da)-v(xr.xsig.db))/(v(xr.gas)-v(xr.gbs)))
meas ac gain_from_gates_20meg find g at=20e6
let cd=1e15*imag(-i(vip)/v(inp))/(2*pi*frequency)
meas ac cin_on_ff_20meg find cd at=20e6
.endc
