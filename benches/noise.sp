* noise: DSB noise figure over 1-10 MHz and at 1, 2, 5 and 10 MHz, the quad frozen in each LO state (noise_figure, stretch)
.param fz=1 ib0=100u a0v=0 a1v=0 tonev=0
* KLU breaks .noise
.options sparse
.include src/bielt.sp
.include benches/common/pins.sp
* the analog path, the sequencer's outputs from kit buffers held low: test mode off
.include benches/common/controls.sp

* RF source: 50 ohm a side; rrfp and rrfn make the reference noise
Vrfp rfps 0 DC 0 AC 0.5
Vrfn rfns 0 DC 0 AC 0.5 180
Rrfp rfps rfpr 50
Rrfn rfns rfnr 50
Crfp rfpr rfp 100p
Crfn rfnr rfn 100p
* test tone input: its 100 ohm source
Rtstp tstp 0 50
Rtstn tstn 0 50
* the frozen LO state, into the quad's gates
Ifzp 0 xan.xgc.glp {fz*30u} ; 0.15 V on the cell's 5 kohm LO bias resistor: the LO's open-circuit peak a side
Ifzn 0 xan.xgc.gln {-fz*30u}

.control
set wr_vecnames
* Each .noise makes two plots, numbered on across reset: noiseN, the spectral densities
* (written with one frequency column), and noiseN+1, the integrated noise, left current.
* state a, RF band: the 1-10 MHz IF's upper sideband, for the contributors up to the IF nodes
noise v(ifp,ifn) vrfp lin 10 2.401g 2.410g 1
wrdata noise_a.txt all
setplot noise1
set wr_singlescale
wrdata noise_a_spectrum.txt all
unset wr_singlescale
* state a, IF band: for the contributors after the IF nodes
noise v(ifp,ifn) vrfp lin 10 1meg 10meg 1
wrdata noise_a_if.txt all
setplot noise3
set wr_singlescale
wrdata noise_a_if_spectrum.txt all
unset wr_singlescale
* state b: the other pair of switches on
alterparam fz=-1
reset
noise v(ifp,ifn) vrfp lin 10 2.401g 2.410g 1
wrdata noise_b.txt all
setplot noise5
set wr_singlescale
wrdata noise_b_spectrum.txt all
unset wr_singlescale
noise v(ifp,ifn) vrfp lin 10 1meg 10meg 1
wrdata noise_b_if.txt all
setplot noise7
set wr_singlescale
wrdata noise_b_if_spectrum.txt all
unset wr_singlescale
.endc
