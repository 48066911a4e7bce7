* if_buffer -- the Bielt IF output buffer: two LVT NMOS source followers in isolated p-wells
*
* What it does: buffers the mixer's IF nodes (RL, ~1 kohm) onto the outputs' 2 pF + 10 kohm
*   load and the self-test rectifier. Each follower sits in its own p-well in deep n-well
*   with the body tied to its source (no body effect: gain ~0.97, output DC one LVT Vgs
*   below the IF node). The p-well/deep-n-well junction is described below; the kit's
*   diode model for it is left out (it makes the simulation noisy).
* Ports:
*   inp inn    follower gates (gilbert_cell ifp/ifn, ~1.35 V at tt)
*   outp outn  buffered IF outputs (~0.7 V at tt)
*   vbn        bias contract gate (diode nfet W=2 L=1 at 25 uA)
*   vdd vss
* Currents at tt: 2 x 0.6 mA from vdd (the sinks are 24 x the vbn unit).
.subckt if_buffer inp inn outp outn vbn vdd vss

* Followers: LVT W=100 L=0.25 (5 um fingers) at 0.6 mA = 6 uA/um, gm ~10 mS. L=0.25, not
* 0.15: the short device's gds (0.54 mS at VDS ~1 V) cost 0.7 dB against the 5 kohm half
* load; at L=0.25 the follower loses 0.35 dB at 5 MHz (tt, ss_cold and ff_cold alike).
XMfp vdd inp outp outp sky130_fd_pr__nfet_01v8_lvt W=100 L=0.25 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
XMfn vdd inn outn outn sky130_fd_pr__nfet_01v8_lvt W=100 L=0.25 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38

* p-well (~20 x 12 um around each follower) to deep n-well junction, reverse-biased by
* VDD - out (~1.1 V): ~80 fF on each output, small beside the 2.2 pF load. The kit's
* model (sky130_fd_pr__model__parasitic__diode_pw2dn, p-well = source, n-well = vdd) does
* simulate, but its near-zero series resistance makes ngspice's solution noisy: with it
* the outputs carried a +-3 mV residual beside a 60 mV IF (-26 dBc) and the follower
* read 0.2 dB of gain it does not have; without it the residual is 0.03 mV. So it stays
* out of the netlist until extraction brings the junction; the instances would be:
* XDwp outp vdd sky130_fd_pr__model__parasitic__diode_pw2dn area = 240 perim = 64
* XDwn outn vdd sky130_fd_pr__model__parasitic__diode_pw2dn area = 240 perim = 64

* Current sinks: 24 x the vbn unit (W=48 = 24 x 2 um fingers, L=1): 0.6 mA each; L=1 for
* output resistance and matching; vdsat ~0.26 V tt / 0.34 V ss_hot under a ~0.5-0.7 V drain.
XMsp outp vbn vss vss sky130_fd_pr__nfet_01v8 W=48 L=1 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
XMsn outn vbn vss vss sky130_fd_pr__nfet_01v8 W=48 L=1 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54

.ends if_buffer
