* noise: DSB noise figure over 1-10 MHz, the quad frozen in each LO state (noise_figure, stretch)
* On the analog path of the IP (bielt_analog, the sequencer's outputs from kit buffers
* held low: test mode off).
* An estimate: ngspice has no periodic noise analysis, so .noise runs at two operating
* points with the quad held at the LO's peaks (one pair of switches on, then the other),
* and meas.noise averages the two states and refers the result to the DSB signal (see
* there). The state is set by bench currents into the quad's gate nodes inside the cell
* (xan.xgc.glp/gln), each +-30 uA through the cell's 5 kohm LO bias resistors: +-0.15 V,
* the LO's open-circuit peak a side. The LO pins are terminated by their 50 ohm sources.
* The band is the RF one that the LO converts to the 1-10 MHz IF, 2.401-2.410 GHz: there
* the RF side's noise is what the mixer converts (white; the devices' flicker at the IF
* would be commutated away, and the bench's RF couplers would block the source), and the
* load's noise current meets the same node impedance as the signal current, so every
* contributor's ratio to the source's is the one at the IF, up to the IF nodes. The IF
* buffer's noise, after the IF filter, is read in the IF band, 1-10 MHz, and referred
* through the loads' noise (meas.noise). Writes the integrated noise of every
* contributor for each state and band (noise_a.txt, noise_b.txt; noise_a_if.txt,
* noise_b_if.txt). KLU breaks .noise, so the sparse solver is set.
.param fz=1 ib0=100u a0v=0 a1v=0 tonev=0
.options sparse
.include src/bielt.sp
.include benches/common/pins.sp
.include benches/common/controls.sp

* RF source: 50 ohm a side (rrfp, rrfn are the source resistances whose noise is the reference)
Vrfp rfps 0 DC 0 AC 0.5
Vrfn rfns 0 DC 0 AC 0.5 180
Rrfp rfps rfpr 50
Rrfn rfns rfnr 50
Crfp rfpr rfp 100p
Crfn rfnr rfn 100p
Rtstp tstp 0 50
Rtstn tstn 0 50
* the frozen LO state
Ifzp 0 xan.xgc.glp {fz*30u}
Ifzn 0 xan.xgc.gln {-fz*30u}

.control
set wr_vecnames
* after each .noise the current plot is its integrated noise, which wrdata writes
noise v(ifp,ifn) vrfp lin 10 2.401g 2.410g 1
wrdata noise_a.txt all
noise v(ifp,ifn) vrfp lin 10 1meg 10meg 1
wrdata noise_a_if.txt all
alterparam fz=-1
reset
noise v(ifp,ifn) vrfp lin 10 2.401g 2.410g 1
wrdata noise_b.txt all
noise v(ifp,ifn) vrfp lin 10 1meg 10meg 1
wrdata noise_b_if.txt all
.endc
