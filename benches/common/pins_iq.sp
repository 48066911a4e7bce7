* the pair's pin drive: supply, IBIAS, LO2 and both IF pairs' loads; each through a real impedance with real edges
Vdd vdd 0 {vdd}
* IBIAS: 100 uA through 50 ohm; ib0 at t = 0 is 100u from the operating point, 0 from power-up
Ibias 0 ibs DC 100u PWL(0 {ib0} 1n 100u)
Ribs ibs ibias 50
* LO2: 4.8 GHz trapezoid, 0.6 V peak-to-peak differential open-circuit, 50 ps edges,
* 50 ohm a side; DC 0 (AC-coupled on chip); lo2duty is the share of the period that the
* differential spends above its zero crossing
Vlo2p lo2ps 0 PULSE(-0.15 0.15 0 50p 50p {lo2duty/4.8e9-50p} {1/4.8e9})
Vlo2n lo2ns 0 PULSE(0.15 -0.15 0 50p 50p {lo2duty/4.8e9-50p} {1/4.8e9})
Rlo2p lo2ps lo2p 50
Rlo2n lo2ns lo2n 50
* loads: each IF pair as IFP/IFN, 2 pF to VSS each and 10 kohm between
Cifip ifip 0 2p
Cifin ifin 0 2p
Rifil ifip ifin 10k
Cifqp ifqp 0 2p
Cifqn ifqn 0 2p
Rifql ifqp ifqn 10k
