* Bielt bench -- the self-test threshold: rectifier and comparator together, for mismatch
* The rectifier and the comparator wired as in the IP (rectifier out -> comparator inp,
* thr -> inm), on their own supply vdda (the test hardware's current); the bench's cells
* on vddb. vbn from the bias contract (25 uA into a diode nfet 2/1), ten from a kit
* buf_2 (low, rising at 60 ns: the comparator's latch starts cleared), CLK 50 MHz
* through 50 ohm and a kit buf_2 (first rise at 5 ns, 100 ps edges); the comparator's
* out loaded by a kit buf_2 input (as the sequencer's read).
* The IF as the IF followers drive it: a 20 MHz differential sine at 0.7 V DC through
* 100 ohm a side, into the pins' load (2 pF to VSS each and 10 kohm between) and the
* rectifier's inputs. Its amplitude (node amp, the open-circuit peak differential) holds
* at -3 dB for 500 ns (ten rises, the input high-pass and the output RC settle), ramps
* exponentially up by 6 dB in 2.5 us and back down in 2.5 us: 2.4 dB/us, 0.048 dB a
* comparator decision, and the same lag in dB up and down, so that the mean of the two
* flip points cancels it. The ramp's centre, 26.97 mV open-circuit, is 26.1 mV at the
* pins (the pin load and the rectifier's inputs take 0.28 dB at 20 MHz; meas.threshold
* measures it from the record rather than assuming it).
* Record thr_mm.txt: clk, the comparator's out, amp, the pin voltage vpin = IFP - IFN
* and the open-circuit vemf; meas.threshold reads the decisions at CLK's falling edges
* (as the sequencer does) against the pin amplitude and prints the flip amplitude and
* its error against 26.1 mV. Printed here: the test hardware's supply current with ten
* low (CLK running, 10-55 ns) and high (over the ramps).
* Run at tt with --seed 1..20 for the mismatch spread.
.include src/rectifier.sp
.include src/comparator.sp
.param ac=26.97m tset=500n tr=2.5u

Vdda vdda 0 {vdd}
Vddb vddb 0 {vdd}
* bias contract
Ib vddb vbn 25u
Xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ten: low, then high from 60 ns (between CLK rises at 45 and 65 ns)
Vten teni 0 pwl(0 0 60n 0 60.1n {vdd})
Xbt teni 0 0 vddb vddb ten sky130_fd_sc_hd__buf_2
* CLK: 50 MHz through 50 ohm and a kit buf_2
Vclk clks 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Rclk clks clkin 50
Xbc clkin 0 0 vddb vddb clk sky130_fd_sc_hd__buf_2
* IF amplitude (V peak differential, open circuit): -3 dB until tset, up 6 dB over tr,
* down 6 dB over tr, then -3 dB; 0.11512925 = ln(10)/20
Bamp amp 0 V={ac}*exp((-3+6*max(0,min(time-{tset},{2*tr+tset}-time))/{tr})*0.11512925)
* IF followers: 0.7 V DC, 100 ohm a side
Bip ip 0 V=0.7+0.5*v(amp)*sin(2*pi*20e6*time)
Bin in 0 V=0.7-0.5*v(amp)*sin(2*pi*20e6*time)
Rip ip inp 100
Rin in inn 100
* pin load (as the whole IP's benches)
Cifp inp 0 2p
Cifn inn 0 2p
Rifl inp inn 10k
* the test hardware
XR inp inn out thr ten vbn vdda 0 rectifier
Xc out thr clk cout ten vdda 0 comparator
Xbo cout 0 0 vddb vddb coutb sky130_fd_sc_hd__buf_2

* reltol 1e-4: with the default 1e-3 the flip points moved by up to 0.9 dB of tone with
* the tolerance (seed 13: -0.89 dB at 1e-3, +0.05 dB at 1e-4 and at 1e-5), as much as the
* mismatch itself; 1e-4 and 1e-5 agree within 0.0001 dB (runs at tt, seeds 1 and 13, with
* the project's former hand runner, since retired)
.options reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(cout) v(amp) v(inp) v(inn) v(ip) v(in) v(out) v(thr) i(vdda)
tran 0.1n 5.56u 0 0.5n
let vpin = v(inp) - v(inn)
let vemf = v(ip) - v(in)
wrdata thr_mm.txt v(clk) v(cout) v(amp) vpin vemf
meas tran ioff avg i(vdda) from=10n to=55n
meas tran ion avg i(vdda) from=500n to=5.5u
let idd_ten_low_ua = -1e6*ioff
let idd_ten_high_ua = -1e6*ion
print idd_ten_low_ua idd_ten_high_ua
.endc
