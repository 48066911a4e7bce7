* the pair's pin drive: supply, IBIAS, CLK, RST_N and both IF pairs' loads, each through a real impedance with
* real edges; LO2 comes from lo2_trapezoid.sp or lo2_sine.sp
Vdd vdd 0 {vdd}
* IBIAS: 100 uA through 50 ohm; ib0 at t = 0 is 100u from the operating point, 0 from power-up
Ibias 0 ibs DC 100u PWL(0 {ib0} 1n 100u)
Ribs ibs ibias 50
* CLK: 50 MHz, 0/VDD, 100 ps edges, through 50 ohm
Vclk clks 0 PULSE(0 {vdd} 5n 100p 100p {10n-100p} 20n)
Rclk clks clk 50
* RST_N: low from t = 0, released at 40 ns
Vrst rsts 0 PWL(0 0 40n 0 40.1n {vdd})
Rrst rsts rst_n 50
* loads: each IF pair as IFP/IFN, 2 pF to VSS each and 10 kohm between
Cifip ifip 0 2p
Cifin ifin 0 2p
Rifil ifip ifin 10k
Cifqp ifqp 0 2p
Cifqn ifqn 0 2p
Rifql ifqp ifqn 10k
