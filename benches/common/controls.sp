* the analog path, the sequencer's outputs from kit buffers that the deck sets (a0v, a1v, tonev: 0 or 1)
Xan rfp rfn lop lon ifp ifn ibias tstp tstn a0 a1 tone ten clkc verdict vdd 0 bielt_analog
Va0 a0s 0 {a0v*vdd}
Va1 a1s 0 {a1v*vdd}
Vtone tones 0 {tonev*vdd}
Xba0 a0s 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
Xba1 a1s 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
Xbtone tones 0 0 vdd vdd tone sky130_fd_sc_hd__buf_2
Xbten tones 0 0 vdd vdd ten sky130_fd_sc_hd__buf_2 ; ten follows tone, as in the test mode's steps
Xbclk clk 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_2 ; CLK to the comparator, as in the IP
Xbv verdict 0 0 vdd vdd verdict_b sky130_fd_sc_hd__buf_1 ; the sequencer's input buffer
