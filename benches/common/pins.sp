* the IP's pin drive: supply, IBIAS, LO, CLK, RST_N and the IF loads; each through a real impedance with real edges
Vdd vdd 0 {vdd}
* IBIAS: 100 uA through 50 ohm; ib0 at t = 0 is 100u from the operating point, 0 from power-up
Ibias 0 ibs DC 100u PWL(0 {ib0} 1n 100u)
Ribs ibs ibias 50
* LO: 2.4 GHz trapezoid, 0.6 V peak-to-peak differential open-circuit, 50 ps edges,
* 50 ohm a side; DC 0 (AC-coupled on chip)
Vlop lops 0 PULSE(-0.15 0.15 0 50p 50p {0.5/2.4e9-50p} {1/2.4e9})
Vlon lons 0 PULSE(0.15 -0.15 0 50p 50p {0.5/2.4e9-50p} {1/2.4e9})
Rlop lops lop 50
Rlon lons lon 50
* CLK: 50 MHz, 0/VDD, 100 ps edges, through 50 ohm
Vclk clks 0 PULSE(0 {vdd} 5n 100p 100p {10n-100p} 20n)
Rclk clks clk 50
* RST_N: low from t = 0, released at 40 ns
Vrst rsts 0 PWL(0 0 40n 0 40.1n {vdd})
Rrst rsts rst_n 50
* loads: IF 2 pF to VSS each and 10 kohm between
Cifp ifp 0 2p
Cifn ifn 0 2p
Rifl ifp ifn 10k
