* LO2 at the pair's pins, the self-test's drive (iq_bist): a tester's 4.8 GHz synthesiser,
* a sine of 0.6 V peak-to-peak differential open-circuit, 50 ohm a side; DC 0 (AC-coupled
* on chip). Against the trapezoid of the same swing its fundamental is 13.5% lower and its
* edges slower, the weaker drive for the divider and the LO detector; and it has no
* corners, which cost the simulation a third of its time (the iq bench at tt: 35 s against
* 50 s, the same gain within 0.01 dB, 2026-12-25)
Vlo2p lo2ps 0 SIN(0 0.15 4.8G)
Vlo2n lo2ns 0 SIN(0 -0.15 4.8G)
Rlo2p lo2ps lo2p 50
Rlo2n lo2ns lo2n 50
