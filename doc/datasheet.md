# Bielt datasheet (draft)

Bielt is a 2.4 GHz double-balanced active down-conversion mixer on SKY130 1.8 V devices,
for the direct-conversion Wi-Fi receiver of a networking chip, with a loopback self-test
that a production tester runs with one CW tone and a digital pin.

This draft holds the pins, the blocks' ports and currents (moved here from the netlists),
the self-test's procedure and the IF output's common mode. The results by corner are in
the README's table until the datasheet is complete; what is not written yet is listed on
signoff/pending (datasheet).

## Pins

| pin | kind | drive or load (as the benches apply it) |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 to 1.98 V), −40 to 125 °C |
| RFP, RFN | RF in | 100 Ω differential on chip (2 × 50 Ω to VRF); DC is VRF from inside, so AC-couple the source; leave open in test mode |
| LOP, LON | LO in | 2.4 GHz, 0.6 V peak-to-peak differential, 50 Ω a side; AC-coupled on chip (1 pF MIM each, 5 kΩ from VLO) |
| IFP, IFN | IF out | source followers; rated into 2 pF from each pin to VSS and 10 kΩ between |
| IBIAS | bias in | 100 µA into the pin (the pin sits near 0.95 V at tt) |
| TSTP, TSTN | test tone | 100 Ω differential source referenced to VSS, at 0 V in normal mode |
| TEST_EN, RST_N, CLK | digital in | 0/VDD; CLK 50 MHz during the self-test; RST_N low from power-up |
| PASS, DONE, SIG[4:0] | digital out | kit buffer outputs; SIG = {b_off, b0, b1, b2, b3} = SIG4 .. SIG0 |

## Blocks

Each block is a hand-written subcircuit in `src/`, one a file; the sequencer is
`rtl/sequencer.sv`. Currents are at tt from the schematic (conv_cell and the block
benches, `make blocks`).

### tail_mirror (ibias sp sn vrf vlo vbp vbn vdd vss)

Takes the 100 µA IBIAS reference in a low-voltage cascode and makes:
- two cascode tail sinks of 1.29 mA (13×) at sp and sn, the split tails (Rdeg carries no
  DC), with a compliance of about 0.3 V;
- VBP: a 50 µA NMOS tail replica (1/26 of a tail, cascoded like it) drawn through a
  degenerated PMOS replica whose drain is level-shifted so that its VSD matches the
  bleed's; the bleed (17×) is then about 0.88 mA, a fixed 17/26 of each tail;
- VRF: a 50 µA PMOS copy into a diode replica of the Gm device (its current density) on a
  res_high_po drop of about 0.39 V: VRF = Vgs(M1) + 0.39 V (1.16 V at tt), so the tails
  keep about 0.36 V;
- VLO: a res_high_po from VDD carrying a 50 µA tail replica, VDD − 0.22 V; the quad's
  source node then follows VDD as the loads do;
- VBN: a 25 µA PMOS copy into the bias contract's diode nfet W=2 L=1.

Everything starts from IBIAS alone: no self-biased loop. From VDD: 175 µA; the 100 µA of
IBIAS leaves by VSS.

### gilbert_cell (rfp rfn lop lon ifp ifn sp sn vrf vlo vbp vdd vss) and gilbert_core (rfp rfn lop lon ifp ifn csp csn sp sn vss)

gilbert_cell terminates the RF port in 2 × 50 Ω to the centre tap VRF, AC-couples the LO
onto the quad gates biased at VLO, loads the quad with RL = 1.1 kΩ from VDD, and feeds a
PMOS bleed (gate VBP) into the quad's source nodes so that RL carries only the rest of
the Gm current; a MIM across the IF nodes (and a small one from each to VSS) filters the
LO and RF products. gilbert_core is the transconductor M1/M2 (split-tail degeneration,
Rdeg = 2 × 50 Ω between the sources) and the LVT switching quad M3..M6, each device two
equal units on a common centroid, drawn in layout/gilbert_core.tcl.
Currents at tt: 1.29 mA a Gm device, 0.88 mA of it from the bleed, 0.41 mA a side
through RL; no DC into the RF, LO, VRF, VLO or VBP nodes.

### if_buffer (inp inn outp outn vbn vdd vss)

Two LVT NMOS source followers, each in its own p-well in deep n-well with the body tied
to its source (gain about 0.96 into the pins' load, no body effect), with sinks of
24 × the VBN unit: 2 × 0.6 mA from VDD.

### attenuator (tstp tstn outp outn a0 a1 tone vdd vss)

Steps the 2.42 GHz self-test tone onto the RF port: two differential res_high_po pi
sections referenced to VSS, 3 dB (in when a0 is high) and 6 dB (a1), with nfet bypass,
series and shunt switches whose on-resistance spreads cancel in the step; then nfet
isolation switches (closed by `tone`), a res_high_po holding the switch side at 0 V when
open, and 3.2 pF MIM couplers to the RF port. No DC current; off (tone low) it adds
about 59 fF to each RF pin at tt.

### rectifier (inp inn out thr ten vbn vdd vss)

Turns the 20 MHz IF amplitude at IFP/IFN into a DC level `out`, and makes the threshold
`thr` from an identical replica path driven by a DC differential reference, so that
gain, detector law and temperature act alike on both. Each path: an NMOS gain stage
(gain about 6.5 at 20 MHz), a full-wave LVT follower detector (a mean detector) and two
RC sections (30 kΩ in all). The inputs are 8.2 pF MIMs onto the signal path's gates,
biased at VB from a res_high_po divider while `ten` is high (high-pass about 2.9 MHz);
with `ten` low nothing draws current and the gates float. Reference: 13.7 mV at tt, which
puts out = thr at 26.1 mV peak differential at the IF pins, 5 dB of tone below the
−3 dB step. From VDD with `ten` high: 236 µA at tt; with `ten` low, leakage only.
A bias-absent clamp pulls `out` to VSS when VBN is missing, so a dead IP reads FAIL.

### comparator (inp inm clk out ten vdd vss)

A StrongARM latch evaluating on CLK's rising edge, with an SR output latch cleared at
the start of each evaluation (an unresolved decision reads 0) and held at 0 while `ten`
is low; equal MIM on both inputs, so kickback is common mode. No static current; with
`ten` high it draws its charge once a cycle.

### sequencer (rtl/sequencer.sv) and sequencer_cosim

The self-test's state machine, synthesisable SystemVerilog, acting in the whole-IP
benches through ngspice's d_cosim with Icarus; every signal passes a kit buffer on its
way in and out.

## The self-test

With the RF pins open, a −25 dBm tone at 2.42 GHz on TSTP/TSTN, CLK at 50 MHz and RST_N
high, raise TEST_EN. The sequencer synchronises it, powers the rectifier and comparator
(`ten`), lets them settle for 32 cycles with the tone off and no decision read (the
rectifier's AC-coupled gates may start anywhere between the rails), then runs five steps
of 12 cycles: tone off, then the tone at 0, −3, −6 and −9 dB. Each step's bit is the
majority of its last three decisions. DONE rises about 1.9 µs after TEST_EN, with
PASS = (b_off = 0) and (b1 = 1) and (b0 ≥ b1 ≥ b2 ≥ b3). TEST_EN low clears DONE, PASS
and SIG at once, with or without CLK.

## IF output common mode

The IF pins' DC (one follower Vgs below the RL nodes) moves with process, supply and
temperature; the baseband that follows must take it:

| point | IF pins' DC (V) | run |
|---|---|---|
| tt (1.8 V, 27 °C) | 0.678 | CI, conv (commit a7806d9), drawn core extracted |
| ss_hot (1.62 V, 125 °C) | 0.438 | same |
| ss_cold (1.62 V, −40 °C) | 0.352 | same |
| ff_cold (1.98 V, −40 °C) | 0.899 | same |
| ff, R/C high, 1.62 V, 125 °C | 0.578 | make crossings, conv |
| ff, R/C high, 1.98 V, −40 °C | 0.797 | same |
| ss, 1.98 V, −40 °C | 0.711 | same |
| ff, 1.62 V, 125 °C | 0.679 | same |
| ss, R/C low, 1.62 V, 125 °C | 0.570 | same |
| ss, R/C low, 1.98 V, −40 °C | 0.839 | same |

From 0.35 V (slow, cold, low supply) to 0.90 V (fast, cold, high supply). The followers'
sinks keep 0.070 V of VDS − VDSAT at ss_hot (conv, CI) and at least 0.105 V elsewhere.
