* sequencer_iq_cosim
.subckt sequencer_iq_cosim clk rst_n test_en verdict_i verdict_q lo_ok a0 a1 tone ten pass done
+ sig0 sig1 sig2 sig3 sig4 sig5 sig6 sig7 sig8 sig9 vdd vss

* INPUTS (kit buffers: a real gate load on the pins, the verdicts and lo_ok)
Xbi0 clk vss vss vdd vdd clk_b sky130_fd_sc_hd__buf_2 ; CLK: drives only the bridge
Xbi1 rst_n vss vss vdd vdd rst_n_b sky130_fd_sc_hd__buf_1 ; RST_N
Xbi2 test_en vss vss vdd vdd test_en_b sky130_fd_sc_hd__buf_1 ; TEST_EN
Xbi3 verdict_i vss vss vdd vdd verdict_i_b sky130_fd_sc_hd__buf_1 ; the I channel's verdict
Xbi4 verdict_q vss vss vdd vdd verdict_q_b sky130_fd_sc_hd__buf_1 ; the Q channel's verdict
Xbi5 lo_ok vss vss vdd vdd lo_ok_b sky130_fd_sc_hd__buf_1 ; the LO detector's level

Ain [clk_b rst_n_b test_en_b verdict_i_b verdict_q_b lo_ok_b]
+ [d_clk d_rst_n d_test_en d_verdict_i d_verdict_q d_lo_ok] seq_adc
.model seq_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)

* RTL (module sequencer_iq of rtl/sequencer.sv under Icarus; image build/rtl/sequencer_iq.vvp
* from make rtl); its ports in order: the six inputs, then a0 a1 tone ten pass done sig[9:0]
Aseq [d_clk d_rst_n d_test_en d_verdict_i d_verdict_q d_lo_ok]
+ [d_a0 d_a1 d_tone d_ten d_pass d_done d_s9 d_s8 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_iq.vvp"]

Aout [d_a0 d_a1 d_tone d_ten d_pass d_done d_s9 d_s8 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0]
+ [b_a0 b_a1 b_tone b_ten b_pass b_done b_s9 b_s8 b_s7 b_s6 b_s5 b_s4 b_s3 b_s2 b_s1 b_s0] seq_dac
.model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100e-12 t_fall=100e-12)

* OUTPUTS (100 ps bridges into kit buffers: transistors drive every block and pin)
Xbo0 b_a0 vss vss vdd vdd a0 sky130_fd_sc_hd__buf_2 ; attenuator switch gates
Xbo1 b_a1 vss vss vdd vdd a1 sky130_fd_sc_hd__buf_2 ; attenuator switch gates
Xbo2 b_tone vss vss vdd vdd tone sky130_fd_sc_hd__buf_2 ; isolation switch gates
Xbo3 b_ten vss vss vdd vdd ten sky130_fd_sc_hd__buf_2 ; both rectifiers and comparators, lo_detect
Xbo4 b_pass vss vss vdd vdd pass sky130_fd_sc_hd__buf_2 ; PASS pin
Xbo5 b_done vss vss vdd vdd done sky130_fd_sc_hd__buf_2 ; DONE pin
Xbo6 b_s0 vss vss vdd vdd sig0 sky130_fd_sc_hd__buf_2 ; SIG0 pin (Q's b3)
Xbo7 b_s1 vss vss vdd vdd sig1 sky130_fd_sc_hd__buf_2 ; SIG1 pin (Q's b2)
Xbo8 b_s2 vss vss vdd vdd sig2 sky130_fd_sc_hd__buf_2 ; SIG2 pin (Q's b1)
Xbo9 b_s3 vss vss vdd vdd sig3 sky130_fd_sc_hd__buf_2 ; SIG3 pin (Q's b0)
Xbo10 b_s4 vss vss vdd vdd sig4 sky130_fd_sc_hd__buf_2 ; SIG4 pin (Q's b_off)
Xbo11 b_s5 vss vss vdd vdd sig5 sky130_fd_sc_hd__buf_2 ; SIG5 pin (I's b3)
Xbo12 b_s6 vss vss vdd vdd sig6 sky130_fd_sc_hd__buf_2 ; SIG6 pin (I's b2)
Xbo13 b_s7 vss vss vdd vdd sig7 sky130_fd_sc_hd__buf_2 ; SIG7 pin (I's b1)
Xbo14 b_s8 vss vss vdd vdd sig8 sky130_fd_sc_hd__buf_2 ; SIG8 pin (I's b0)
Xbo15 b_s9 vss vss vdd vdd sig9 sky130_fd_sc_hd__buf_2 ; SIG9 pin (I's b_off)
.ends sequencer_iq_cosim
