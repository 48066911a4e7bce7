* bielt_iq
.include src/bielt_iq_analog.sp
.include src/sequencer_iq_cosim.sp

.subckt bielt_iq rfp rfn lo2p lo2n ifip ifin ifqp ifqn ibias tstp tstn test_en clk rst_n pass done
+ sig0 sig1 sig2 sig3 sig4 sig5 sig6 sig7 sig8 sig9 vdd vss
Xan rfp rfn lo2p lo2n ifip ifin ifqp ifqn ibias tstp tstn a0 a1 tone ten clkc verdict_i verdict_q lo_ok
+ vdd vss bielt_iq_analog
Xbclk clk vss vss vdd vdd clkc sky130_fd_sc_hd__buf_2 ; both comparators' clock (a nand2_1 input each), one kit buffer from the pin
Xseq clk rst_n test_en verdict_i verdict_q lo_ok a0 a1 tone ten pass done
+ sig0 sig1 sig2 sig3 sig4 sig5 sig6 sig7 sig8 sig9 vdd vss sequencer_iq_cosim
.ends bielt_iq
