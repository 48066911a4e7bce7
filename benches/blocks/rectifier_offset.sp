* Bielt bench -- rectifier: an IF DC offset must not read as signal
* As rectifier_law.sp (20 MHz through 100 ohm a side at 0.7 V DC, vbn contract, the
* comparator in precharge as the load), but the inputs carry a DC offset between them (0, +30, -30 and
* +45 mV, the IF's worst case) and ten starts low and rises at 100 ns (kit buffer,
* 100 ps edge at its input). Two cases: the offset is there long before ten rises (the
* input MIMs hold it while ten is low), or it steps in (1 ns) just as ten rises (the
* high-pass must have removed it by the tone-off step's decisions, which the sequencer
* takes 840-880 ns after ten, after its 32 settling cycles). Each with no tone and with
* the threshold-level tone (26.1 mV peak differential).
* Prints, for each case cN (its tone and offset on a line of their own), out - thr
* averaged over 940-980 ns (840-880 ns after ten rises: read) and over 1700-1800 ns
* (settled), and its shift from the zero-offset run of the same tone (settled, or at the
* read for the step), in mV and in dB of tone (the law's slope at threshold, measured
* here from 26.1 and 28.71 mV runs).
.include src/rectifier.sp
.include src/comparator.sp
.param amp=0 ofs=0 stp=0

Vdd vdd 0 {vdd}
Ib vdd vbn 25u
Xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ten: low, then high from 100 ns
Vten teni 0 pwl(0 0 100n 0 100.1n {vdd})
Xbt teni 0 0 vdd vdd ten sky130_fd_sc_hd__buf_2
* IF: 0.7 V DC, ofs between the inputs, amp peak differential at 20 MHz, 100 ohm a side
* (ofs: offset present from the start; stp: offset stepping in at 100 ns)
Vip ip ip0 dc {0.7+ofs/2} sin({0.7+ofs/2} {amp/2} 20e6 0 0 0)
Vin in in0 dc {0.7-ofs/2} sin({0.7-ofs/2} {-amp/2} 20e6 0 0 0)
Vsp ip0 0 pwl(0 0 100n 0 101n {stp/2})
Vsn in0 0 pwl(0 0 100n 0 101n {-stp/2})
Rip ip inp 100
Rin in inn 100
XR inp inn out thr ten vbn vdd 0 rectifier
* (on its own supply: the bench's currents are the rectifier's, and an operating point
* can leave the comparator's output latch at its metastable point, drawing current)
Vddc vddc 0 {vdd}
Xcl out thr 0 cl_out ten vddc 0 comparator

.control
* slope of the law at threshold
alterparam ofs=0
alterparam amp=0.0261
reset
tran 0.5n 1800n 0 0.5n
let dd=v(out)-v(thr)
meas tran d26 avg dd from=1700n to=1800n
set d26s=$&d26
alterparam amp=0.02871
reset
tran 0.5n 1800n 0 0.5n
let dd=v(out)-v(thr)
meas tran d29 avg dd from=1700n to=1800n
let slope=(d29-$d26s)/(20*log10(1.1))
set slopes=$&slope
let slope_mv_per_db=1000*slope
print slope_mv_per_db

set k = 0
foreach a 0 0.0261
  alterparam amp=$a
  foreach o 0 0.03 -0.03 0.045
    alterparam ofs=$o
    alterparam stp=0
    reset
    tran 0.5n 1800n 0 0.5n
    let dd=v(out)-v(thr)
    meas tran ds avg dd from=940n to=980n
    meas tran df avg dd from=1700n to=1800n
    if $o eq 0
      set base=$&df
      set baseread=$&ds
    end
    let sh=df-$base
    let shmv=1000*sh
    let shdb=sh/$slopes
    let dsmv=1000*ds
    let dfmv=1000*df
    let kk=$k+1
    set k="$&kk"
    set cs="c$k"
    echo "{$cs}: tone $a V peak differential, offset $o V there before ten rises"
    echo "{$cs}_out_thr_read_mv = $&dsmv"
    echo "{$cs}_out_thr_settled_mv = $&dfmv"
    echo "{$cs}_shift_mv = $&shmv"
    echo "{$cs}_shift_db = $&shdb"
  end
  foreach o 0.03 -0.03 0.045
    alterparam ofs=0
    alterparam stp=$o
    reset
    tran 0.5n 1800n 0 0.5n
    let dd=v(out)-v(thr)
    meas tran ds avg dd from=940n to=980n
    meas tran df avg dd from=1700n to=1800n
    let sh=ds-$baseread
    let shmv=1000*sh
    let shdb=sh/$slopes
    let dsmv=1000*ds
    let dfmv=1000*df
    let kk=$k+1
    set k="$&kk"
    set cs="c$k"
    echo "{$cs}: tone $a V peak differential, offset $o V stepping in as ten rises (shift read 840-880 ns after ten)"
    echo "{$cs}_out_thr_read_mv = $&dsmv"
    echo "{$cs}_out_thr_settled_mv = $&dfmv"
    echo "{$cs}_shift_mv = $&shmv"
    echo "{$cs}_shift_db = $&shdb"
  end
end
.endc
