* thr_mm: the self-test threshold, rectifier and comparator together, over mismatch (selftest_threshold_mismatch)
.include src/rectifier.sp
.include src/comparator.sp
.param ac=26.97m tset=500n tr=2.5u

Vdda vdda 0 {vdd} ; the test hardware's supply
Vddb vddb 0 {vdd} ; the bench's cells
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
* IF amplitude, V peak differential open-circuit (ac: 26.1 mV at the pins): -3 dB until
* tset, then 6 dB up over tr and down over tr at 2.4 dB/us, the same lag each way, which
* the mean of the two flip points cancels; 0.11512925 = ln(10)/20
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
* the test hardware, wired as in the IP; its out loaded by a kit buffer, as the sequencer's read
XR inp inn out thr ten vbn vdda 0 rectifier
Xc out thr clk cout ten vdda 0 comparator
Xbo cout 0 0 vddb vddb coutb sky130_fd_sc_hd__buf_2

* Keep reltol at 1e-4: at the default 1e-3 the flip points moved by up to 0.9 dB of tone,
* as much as the mismatch itself; 1e-4 and 1e-5 agree within 0.0001 dB.
.options reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(cout) v(amp) v(inp) v(inn) v(ip) v(in) v(out) v(thr) i(vdda)
* meas.threshold reads the decisions at CLK's falling edges, as the sequencer does
tran 0.1n 5.56u 0 0.5n
let vpin = v(inp) - v(inn)
let vemf = v(ip) - v(in)
wrdata thr_mm.txt v(clk) v(cout) v(amp) vpin vemf
* the test hardware's supply current, ten low (CLK running) and high (over the ramps)
meas tran ioff avg i(vdda) from=10n to=55n
meas tran ion avg i(vdda) from=500n to=5.5u
let idd_ten_low_ua = -1e6*ioff
let idd_ten_high_ua = -1e6*ion
print idd_ten_low_ua idd_ten_high_ua
.endc
