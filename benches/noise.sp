* noise: DSB noise figure over 1-10 MHz, the quad frozen in each LO state (noise_figure, stretch)
* An estimate: ngspice has no periodic noise analysis, so .noise runs at two operating
* points with the quad held at the LO's peaks (one pair of switches on, then the other),
* and meas.noise averages the two states and refers the result to the DSB signal (see
* there). The state is set by bench currents into the quad's gate nodes inside the cell
* (xip.xgc.glp/gln), each +-30 uA through the cell's 5 kohm LO bias resistors: +-0.15 V,
* the LO's open-circuit peak a side. The LO pins are terminated by their 50 ohm sources.
* Writes the integrated noise of every contributor for each state (noise_a.txt,
* noise_b.txt). KLU breaks .noise, so the sparse solver is set.
.param fz=1
.options sparse
.include src/bielt.sp
.include benches/common/pins.sp
Xip rfp rfn lop lon ifp ifn ibias tstp tstn test_en clk rst_n pass done sig0 sig1 sig2 sig3 sig4 vdd 0 bielt

* RF source: 50 ohm a side (rrfp, rrfn are the source resistances whose noise is the reference)
Vrfp rfps 0 DC 0 AC 0.5
Vrfn rfns 0 DC 0 AC 0.5 180
Rrfp rfps rfpr 50
Rrfn rfns rfnr 50
Crfp rfpr rfp 100p
Crfn rfnr rfn 100p
Rtstp tstp 0 50
Rtstn tstn 0 50
Vte tes 0 0
Rte tes test_en 50
* the frozen LO state
Ifzp 0 xip.xgc.glp {fz*30u}
Ifzn 0 xip.xgc.gln {-fz*30u}

.control
set wr_vecnames
noise v(ifp,ifn) vrfp lin 10 1meg 10meg 1
setplot noise2
wrdata noise_a.txt all
alterparam fz=-1
reset
noise v(ifp,ifn) vrfp lin 10 1meg 10meg 1
setplot noise2
wrdata noise_b.txt all
.endc
