* bielt
.include src/bielt_analog.sp
.include src/sequencer_cosim.sp

.subckt bielt rfp rfn lop lon ifp ifn ibias tstp tstn test_en clk rst_n pass done sig0 sig1 sig2 sig3 sig4 vdd vss
Xan rfp rfn lop lon ifp ifn ibias tstp tstn a0 a1 tone ten clkc verdict vdd vss bielt_analog
Xbclk clk vss vss vdd vdd clkc sky130_fd_sc_hd__buf_2 ; comparator clock, one kit buffer from the pin
Xseq clk rst_n test_en verdict a0 a1 tone ten pass done sig0 sig1 sig2 sig3 sig4 vdd vss sequencer_cosim
.ends bielt
