* sequencer_cosim alone: the RTL through its bridges and kit buffers, verdict tied high after the tone-off step
.include src/sequencer_cosim.sp
Vdd vdd 0 {vdd}
Vclk clkp 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
Rclk clkp clk 50
Vrst rstp 0 PWL(0 0 95n 0 95.1n {vdd})
Rrst rstp rst_n 50
Vten tep 0 PWL(0 0 150n 0 150.1n {vdd})
Rten tep test_en 50
* verdict: 0 through the settling and the tone-off step, then 1
Vv vv 0 PWL(0 0 1.1u 0 1.1001u {vdd})
Rv vv verdict 1k
Xs clk rst_n test_en verdict a0 a1 tone ten pass done sig0 sig1 sig2 sig3 sig4 vdd 0 sequencer_cosim
Cl1 pass 0 10f
Cl2 done 0 10f
Cl3 sig0 0 10f
Cl4 sig1 0 10f
Cl5 sig2 0 10f
Cl6 sig3 0 10f
Cl7 sig4 0 10f
Cl8 a0 0 10f
Cl9 a1 0 10f
Cl10 tone 0 10f
Cl11 ten 0 10f
.control
tran 100p 2.6u
meas tran t_done when v(done)=0.9 rise=1
meas tran v_pass find v(pass) at=2.55u
meas tran v_s4 find v(sig4) at=2.55u
meas tran v_s3 find v(sig3) at=2.55u
meas tran v_s0 find v(sig0) at=2.55u
meas tran v_ten_mid find v(ten) at=300n
meas tran v_ten_end find v(ten) at=2.55u
.endc
