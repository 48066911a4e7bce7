* LO2 at the pair's pins, the characterisation drive (the iq bench): a 4.8 GHz trapezoid,
* 0.6 V peak-to-peak differential open-circuit, 50 ps edges, 50 ohm a side; DC 0
* (AC-coupled on chip); lo2duty is the share of the period that the differential spends
* above its zero crossing
Vlo2p lo2ps 0 PULSE(-0.15 0.15 0 50p 50p {lo2duty/4.8e9-50p} {1/4.8e9})
Vlo2n lo2ns 0 PULSE(0.15 -0.15 0 50p 50p {lo2duty/4.8e9-50p} {1/4.8e9})
Rlo2p lo2ps lo2p 50
Rlo2n lo2ns lo2n 50
