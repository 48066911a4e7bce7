# Bielt datasheet

Bielt is a 2.4 GHz double-balanced active down-conversion mixer on SKY130 1.8 V devices,
for the direct-conversion Wi-Fi receiver of a networking chip, with a loopback self-test
that a production tester runs with one CW tone and a digital pin: an attenuator steps a
2.42 GHz tone into the RF port, a rectifier turns the 20 MHz IF into a level, a StrongARM
comparator holds it against a threshold made by a replica of the rectifier path, and a
sequencer packs the verdicts into a pass/fail signature.

Every figure here names the run that made it and whether it comes from the Verilog-A
model, the schematic, or the drawn Gilbert core extracted (Magic, capacitance only; the
rest of the IP is schematic in those runs). "CI" is `.ci/run` on a clean clone of the
commit named, which runs `signoff run` on signoff/bielt.toml, signoff/gilbert_core.toml
and (from commit 8b985c0) signoff/bielt_iq.toml.

## Block diagram

```
 TSTP/TSTN ─► attenuator: 3 dB (a0), 6 dB (a1) pi sections ─► isolation nfet ─► 3.2 pF MIM ─┐
                                                                                           ▼
 RFP/RFN ─► rf_port: 2 × 50 Ω to VRF ────────► gilbert_cell: LO couplers,
                                                RL loads, PMOS bleed, IF filter
                                                └ gilbert_core (drawn): Gm pair, split tails + Rdeg, LVT quad
 LOP/LON ─► (MIM, 5 kΩ from VLO) ────────────────┘            │ IF nodes
 IBIAS ─► tail_mirror: cascode tails SP/SN, VRF, VLO, VBP, VBN  ▼
                                                if_buffer: LVT followers ─► IFP/IFN (2 pF, 10 kΩ)
                                                               │ (MIM-coupled)
                                 rectifier: gain stage, full-wave detector, 2 × RC ─► out ─┐
                                 replica on a DC divider ─────────────────────────► thr ─┴─► comparator
 CLK, TEST_EN, RST_N ─► sequencer (synthesised logic) ◄──── verdict (StrongARM, cleared latch) ─┘
                          ├─► a0, a1, tone, ten ─► attenuator, rectifier, comparator
                          └─► PASS, DONE, SIG[4:0] = {b_off, b0, b1, b2, b3}
```

The technique: split-tail degeneration (each Gm device has its own cascode tail, and Rdeg
joins the two sources, so it carries no DC and costs no headroom) with a PMOS bleed that
is a fixed ratio of the tail, so the loads carry about a third of the Gm current; LVT
followers in isolated p-wells; and a self-test threshold referred to the tone through a
replica of the rectifier path.

## Operating conditions

| quantity | range | as the benches apply it |
|---|---|---|
| supply VDD | 1.62 to 1.98 V | 1.8 V at tt; 1.62 V at ss_hot and ss_cold, 1.98 V at ff_cold |
| temperature | −40 to 125 °C | 27 °C at tt; 125 °C at ss_hot; −40 °C at ss_cold and ff_cold |
| process | SKY130 tt, ss, ff; resistors and capacitors high with ss, low with ff | the corners above; the crossings (docs/blocks.md) add ss and ff with the other passive corner and both supply ends |
| RF | 2.405 GHz in the gain runs, 2.408 and 2.412 GHz in the two-tone runs, 2.42 GHz for the test tone; the rest of the band is not simulated | from 100 Ω differential, AC-coupled (100 pF a side in the benches) |
| LO | 2.4 GHz, 0.6 V peak-to-peak differential open-circuit, 50 Ω a side | trapezoid, 50 ps edges |
| IF | 1 to 10 MHz band (noise), 5 MHz in the gain runs | into 2 pF from each pin to VSS and 10 kΩ between |
| IBIAS | 100 µA into the pin | through 50 Ω, rising in 1 ns |
| CLK | 50 MHz during the self-test | 0/VDD through 50 Ω, 100 ps edges |

## Pins

| pin | kind | drive or load (as the benches apply it) |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 to 1.98 V), −40 to 125 °C |
| RFP, RFN | RF in | 100 Ω differential on chip (2 × 50 Ω to VRF); DC is VRF from inside, so AC-couple the source; leave open in test mode. After power-up the gain waits until VRF has charged the source's coupling capacitors from its 50 µA replica (microseconds with 100 pF a side) |
| LOP, LON | LO in | 2.4 GHz, 0.6 V peak-to-peak differential, 50 Ω a side; AC-coupled on chip (2 pF MIM each, 5 kΩ from VLO) |
| IFP, IFN | IF out | source followers; rated into 2 pF from each pin to VSS and 10 kΩ between |
| IBIAS | bias in | 100 µA into the pin (the pin sits near 0.95 V at tt) |
| TSTP, TSTN | test tone | 100 Ω differential source referenced to VSS, at 0 V in normal mode |
| TEST_EN, RST_N, CLK | digital in | 0/VDD; CLK 50 MHz during the self-test; RST_N low from power-up |
| PASS, DONE, SIG[4:0] | digital out | kit buffer outputs; SIG = {b_off, b0, b1, b2, b3} = SIG4 .. SIG0 |

## Bias contract

Bielt takes one reference, 100 µA into IBIAS, and makes every bias from it; nothing is
self-biased, so it has no start-up loop. The lines that tail_mirror hands to the other
blocks, and what each block may assume of them:

| line | made as | takes | figure (conv, CI of commit bd3a8d4, drawn core extracted) |
|---|---|---|---|
| IBIAS pin | a low-voltage cascode reference | 100 µA from outside | the pin sits near 0.95 V at tt |
| sp, sn | two cascode tail sinks, 13 × IBIAS each (1.29 mA) | the Gm sources; compliance about 0.3 V | tail margins (VDS − VDSAT) in the results |
| VRF | a diode replica of the Gm device at its current density plus a 0.39 V res_high_po drop | the RF termination's centre tap; no DC load | 1.162 V tt, 1.227 V ss_hot, 1.214 V ss_cold, 1.109 V ff_cold; 1.068 V at ff, 1.62 V, 125 °C (make crossings) |
| VLO | VDD − 0.22 V from a res_high_po carrying a 50 µA tail replica | the quad's gate bias through 5 kΩ; no DC load | 1.578 V tt, 1.358 V ss_hot, 1.379 V ss_cold, 1.792 V ff_cold |
| VBP | a cascoded PMOS mirror of a 1/26 NMOS tail replica | the bleed PMOS gates: 15/26 of each tail, 0.78 mA | — |
| VBN | 25 µA into a diode nfet W = 2 µm, L = 1 µm | the followers' sinks (24 ×) and the rectifier's tails; gates only | — |

A block that takes VBN or VBP takes gate current only. VRF's replica sources about 50 µA,
and after power-up it must charge the RF source's coupling capacitors through the port's
2 × 50 Ω before the Gm pair is biased: 2 × 100 pF to 1.162 V (VRF at tt in the table)
takes 4.6 µs at that current (a calculation, not a run). With IBIAS absent, a clamp pulls
the rectifier's `out` to VSS, so the self-test reads FAIL (make records, bist with IBIAS
absent: SIG 00000).

## Blocks

Each block is a hand-written subcircuit in `src/`, one a file; the sequencer is
`rtl/sequencer.sv`. Currents are at tt from the schematic (conv_cell and the block
benches, `make blocks`); docs/blocks.md holds every block's figures at the corners and
the crossings.

### tail_mirror (ibias sp sn vrf vlo vbp vbn vdd vss)

Takes the 100 µA IBIAS reference in a low-voltage cascode and makes:
- two cascode tail sinks of 1.29 mA (13×) at sp and sn, the split tails (Rdeg carries no
  DC), with a compliance of about 0.3 V;
- VBP: a 50 µA NMOS tail replica (1/26 of a tail, cascoded like it) drawn through a
  degenerated PMOS replica whose drain is level-shifted so that its VSD matches the
  bleed's; the bleed (15×) is then about 0.78 mA, a fixed 15/26 of each tail;
- VRF: a 50 µA PMOS copy into a diode replica of the Gm device (its current density) on a
  res_high_po drop of about 0.39 V: VRF = Vgs(M1) + 0.39 V (1.16 V at tt), so the tails
  keep about 0.36 V;
- VLO: a res_high_po from VDD carrying a 50 µA tail replica, VDD − 0.22 V; the quad's
  source node then follows VDD as the loads do;
- VBN: a 25 µA PMOS copy into the bias contract's diode nfet W=2 L=1.

Everything starts from IBIAS alone: no self-biased loop. From VDD: 175 µA; the 100 µA of
IBIAS leaves by VSS.

### rf_port (rfp rfn vrf vss)

The RF port's termination: 2 × 50 Ω of res_high_po from RFP and RFN to the centre tap
VRF (made by tail_mirror), and a 2 pF MIM that holds VRF at AC ground. It was a part of
gilbert_cell; it is a block of its own so that the I/Q pair has one 100 Ω port for two
cells, and `bielt` takes it unchanged (conv at tt, 13.0768 dB and 3.96612 mA before and
after the move, signoff sim of the working tree, 2026-12-25).

### gilbert_cell (rfp rfn lop lon ifp ifn sp sn vlo vbp vdd vss) and gilbert_core (rfp rfn lop lon ifp ifn csp csn sp sn vss)

gilbert_cell AC-couples the LO
onto the quad gates biased at VLO (2 pF MIMs, 20 times the gates and their wire), loads
the quad with RL ≈ 0.8 kΩ from VDD, and feeds a PMOS bleed (gate VBP) into the quad's
source nodes so that RL carries only the rest of the Gm current; a MIM across the IF
nodes (and a small one from each to VSS) sets the IF pole near 115 MHz and filters the LO
and RF products. A 0.9 pF MIM between the Gm pair's sources bypasses Rdeg at the RF
(74 Ω against its 100 Ω at 2.4 GHz) and not at DC: each split tail's noise current then
closes through it instead of turning differential in the pair, and the degeneration's own
noise with it (see Noise). gilbert_core is the transconductor M1/M2 (split-tail
degeneration, Rdeg = 2 × 50 Ω between the sources) and the LVT switching quad M3..M6, each
device two equal units on a common centroid, drawn in layout/gilbert_core.tcl.
Currents at tt: 1.29 mA a Gm device, 0.78 mA of it from the bleed, 0.52 mA a side
through RL (a 0.42 V drop); no DC into the RF, LO, VRF, VLO or VBP nodes.

Sizes and their reasons beyond the netlists' comments: the Gm pair is 2 × 104 µm
(4 µm fingers, L = 0.15) at 1.29 mA, gm ≈ 20.6 mS and Vgs ≈ 0.79 V with its sources at
0.35 V; a narrower pair would raise VRF, a wider one would load csp (its drains bring
about 0.11 of the 0.23 pF there). Gm = 1/(1/gm + Rdeg/2) ≈ 10 mS at DC; the bypass MIM
takes it to about 14 mS at the RF (the model bench's fit: 9.27 mS at DC, 13.93 mS at
2.405 GHz at tt). The quad carries 0.26 mA a device at the LO's crossing with
Vgs ≈ 0.73 V (its sources at 0.85 V; conv_cell, schematic, tt): moderate inversion near
its threshold, so the LO's ±0.15 V a side commutates about 0.78 of a hard switch (the
model bench's k_sw at tt); 2 × 12 and 2 × 30 µm gave the same gain in the first design.
One dummy finger closes each end of each row in each half.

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
way in and out. One file holds its core, `sequencer_core`, with a channel count, and its
two forms: `sequencer` (one channel, this IP) and `sequencer_iq` (the I/Q pair's, with
sequencer_iq_cosim; see The I/Q pair).

## Results by corner

From the CI run of commit bd3a8d4 (`.ci/run`, clean clone, empty HOME, `signoff run`;
2026-12-25): the whole IP with the Gilbert core drawn and extracted and every other
analog block on its schematic, the sequencer's RTL by d_cosim in the bist benches; the
model rows compare the model with the extracted core's mixer path. Limits are the
specification's.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| conversion gain, RF 2.405 GHz at −30 dBm, IF 5 MHz (dB) | 13.08 | 12.82 | 15.38 | 12.98 | ≥ 8 |
| supply current, test mode off (mA) | 3.97 | 3.90 | 3.80 | 4.11 | ≤ 7 at tt |
| IIP3, tones at 2.408 and 2.412 GHz (dBm) | −2.91 | −3.41 | −3.73 | −3.23 | ≥ −8 |
| attenuator step error, worst of −3/−6/−9 dB (dB) | 0.151 | 0.231 | 0.249 | 0.186 | ≤ 0.75 |
| IF at the 0 dB step, −25 dBm tone, RF pins open (mV peak differential) | 69.3 | 63.8 | 95.7 | 70.5 | — |
| self-test, −25 dBm tone: SIG / verdict | 01111 / PASS | 01111 / PASS | 01111 / PASS | 01110 / PASS | PASS |
| self-test, −35 dBm tone: SIG / verdict | 00000 / flagged | 00000 / flagged | 00000 / flagged | 00000 / flagged | flagged |
| model's gain − transistors' (dB) | −0.18 | −0.32 | −0.19 | −0.21 | within ±1 |
| model's IIP3 − transistors' (dB) | −0.22 | +0.01 | −0.15 | −0.10 | within ±1 |
| VRF (V) | 1.162 | 1.227 | 1.214 | 1.109 | 1.0 to 1.15 planned |
| IF pins' DC (V) | 0.736 | 0.501 | 0.432 | 0.957 | — |
| least VDS − VDSAT with LO and RF running (V): tail bottom / tail cascode / Gm / quad | 0.112 / 0.092 / 0.443 / 0.294 | 0.123 / 0.084 / 0.144 / 0.222 | 0.143 / 0.061 / 0.211 / 0.309 | 0.100 / 0.122 / 0.708 / 0.329 | ≥ 0.05 planned |
| the same: bleed / follower / follower sink (V) | 0.541 / 0.931 / 0.436 | 0.507 / 0.956 / 0.128 | 0.638 / 1.067 / 0.178 | 0.555 / 0.911 / 0.706 | ≥ 0.05 planned |

At typical only: IIP2 +46.19 dBm, the worst of 20 fixed-seed mismatch samples (sample 4;
+46.19 to +74.44 dBm; limit +20; CI run of 8b985c0, whose draws differ from the earlier
runs' since rf_port became a cell of its own: +45.41 dBm at sample 13 before); the self-test threshold's mismatch, 0.77 dB of tone at
worst over 20 samples (the project's budget 1 dB); the DSB noise figure, 13.44 dB (stretch
row, 14 dB; an estimate, see Noise). At the crossing of least gain (ff devices with low
resistors and capacitors, 1.62 V, 125 °C): 9.35 dB of gain and 0.074 V of tail margin, both
project rows of the same run. The DONE pin rises 1.886 µs after TEST_EN at every corner.

The drawn core alone (signoff/gilbert_core.toml, the same CI run): zero DRC errors in the
kit's KLayout deck and in Magic's full rules, LVS matched, 1894 µm², 221 fF of wiring; its
conversion gain on the mixer path alone 12.82 dB (ss_hot) to 15.38 dB (ss_cold).

![Conversion gain over the corners and the crossings](conversion_gain.png)

The crossings in the plot are from `make crossings` on the final circuit (docs/blocks.md).


## The self-test: procedure and margins

With the RF pins open, a −25 dBm tone at 2.42 GHz on TSTP/TSTN, CLK at 50 MHz and RST_N
high, raise TEST_EN. The sequencer synchronises it, powers the rectifier and comparator
(`ten`), lets them settle for 32 cycles with the tone off and no decision read (the
rectifier's AC-coupled gates may start anywhere between the rails), then runs five steps
of 12 cycles: tone off, then the tone at 0, −3, −6 and −9 dB. Each step's bit is the
majority of its last three decisions. DONE rises about 1.9 µs after TEST_EN, with
PASS = (b_off = 0) and (b1 = 1) and (b0 ≥ b1 ≥ b2 ≥ b3). TEST_EN low clears DONE, PASS
and SIG at once, with or without CLK.


The screen: PASS needs b1 (the −3 dB step) to read 1 with a good part's −25 dBm tone, and
a part whose tone reaches the IF 10 dB lower must read b1 = 0 (bist_low). The threshold
sits 5 dB of tone below the typical −3 dB step; the margins in dB of tone, by corner:

![Self-test margins by corner](selftest_margins.png)

| corner | IF at 0 dB (mV) | IF at −3 dB (mV) | threshold (mV) | pass margin (dB) | fail margin, tone −10 dB (dB) |
|---|---|---|---|---|---|
| tt | 69.34 | 49.20 | 26.55 | +5.36 | −4.64 |
| ss_hot | 63.76 | 44.60 | 27.22 | +4.29 | −5.71 |
| ss_cold | 95.70 | 68.69 | 28.04 | +7.78 | −2.22 |
| ff_cold | 70.48 | 50.98 | 26.84 | +5.57 | −4.43 |

The IF levels are the atten bench's (CI, commit bd3a8d4, the drawn core extracted: the
0 dB step's level and the −3 dB step's error), the thresholds the IF amplitude at which
out = thr in the rectifier_law block bench (signoff sim --schematic at each corner,
2026-12-25, the comparator in precharge as its load); the margins treat the IF as linear
in the tone. These margins are for settled levels. Each step's decisions are read before
the rectifier has settled from the step before, which moves them toward pass, so the
fail margins are smaller than listed.

Settled, the corners leave at least 4.29 dB on the pass side (ss_hot) and 2.22 dB on the
fail side (ss_cold, where the gain is highest: the noise design raised it there most).
The mismatch of replica, reference and comparator takes at most 0.77 dB at tt (thr_mm,
20 samples, CI); at the crossings the threshold moves −1.35 to +1.72 dB with the supply
(docs/blocks.md), and bist passed and bist_low was flagged at the four points of least
margin, without mismatch. The threshold is referred to a replica of the rectifier path,
not to the mixer, so it does not follow the gain, which is least at ff devices with low
resistors and capacitors, 1.62 V, 125 °C (9.35 dB, make crossings, conv, the drawn core
extracted); there the −6 dB step reads 0 (bist at that point, signoff sim of
benches/crossings.toml, docs/blocks.md). At the crossing of least gain (ff, 1.62 V,
125 °C) the −3 dB step sits close to the threshold: little pass margin is left with the
50 ps trapezoid LO and none with a sine LO, and with mismatch a good part can read FAIL
there. The threshold sits about
5.8 dB of tone below the typical −3 dB step (it was set at 5 dB when the typical gain was
0.8 dB lower): a part may lose that much gain and still pass (see The spot-defect
campaign).

The review's records (make records on the final circuit, 2026-12-25, the drawn core
extracted): with the LO stopped, with IBIAS absent and with the RF pins terminated in
100 Ω (bist_low) the signature reads 00000 at tt and is flagged; from power-up (every node
at 0 V, TEST_EN 1 µs later) it passes at every corner, SIG 01111 at tt, ss_hot and ss_cold and 01110 at ff_cold (docs/blocks.md, Whole-IP records).

TEST_EN's fall clears `ten`, DONE, PASS and SIG within a few ns, with or without CLK (see
The sequencer for the timing at the pins).

### IF output common mode

The IF pins' DC (one follower Vgs below the RL nodes) moves with process, supply and
temperature; the baseband that follows must take it:

| point | IF pins' DC (V) | run |
|---|---|---|
| tt (1.8 V, 27 °C) | 0.736 | CI, conv (commit bd3a8d4), drawn core extracted |
| ss_hot (1.62 V, 125 °C) | 0.501 | same |
| ss_cold (1.62 V, −40 °C) | 0.432 | same |
| ff_cold (1.98 V, −40 °C) | 0.957 | same |
| ff, R/C high, 1.62 V, 125 °C | 0.610 | make crossings, conv (2026-12-25) |
| ff, R/C high, 1.98 V, −40 °C | 0.862 | same |
| ss, 1.98 V, −40 °C | 0.788 | same |
| ff, 1.62 V, 125 °C | 0.707 | same |
| ss, R/C low, 1.62 V, 125 °C | 0.618 | same |
| ss, R/C low, 1.98 V, −40 °C | 0.901 | same |

From 0.43 V (slow, cold, low supply) to 0.96 V (fast, cold, high supply). The followers'
sinks keep 0.128 V of VDS − VDSAT at ss_hot (conv, CI) and at least 0.178 V elsewhere.
Over the 20 mismatch samples at tt the pins' common mode spans 0.686 to 0.775 V and the
differential offset −15.4 to +13.6 mV (iip2 bench, CI).


## The spot-defect campaign

`make faults` (tools/faults.py), run once on 2026-12-25 on the final circuit, from the tree
of commit d6a4de3 (the circuit that src/ holds; later commits changed comments, docs and
the campaign's report only) with the campaign script of commit bd3a8d4 for its report (the IF pins' difference) and
the named case (the 99.1 Ω bridge: only that class and the windows ran again with it). At tt on copies of
the netlist with the Gilbert core's schematic (signoff sim --schematic, one ngspice thread
a run, 7 at a time): a 1 Ω short and a 1 kΩ bridge across every terminal pair of every
core device (both units of each, and the two Rdeg halves), an open (1 GΩ in series) at
every terminal, and each gate open also pulled through 100 kΩ to VSS and to VDD (24
faults): 221 faults in 97 classes of identical faulted netlists, each class simulated
once. The dummies are left out (every terminal on VSS). Each class ran:

- the self-test (the campaign's copy of bist, with a 20 ps largest step where the rows'
  bist has 10 ps: docs/failures.md 49), flagged when PASS is low;
- the tester's DC: the analog IP's operating point with the test mode off, flagged when a
  pin (RF, LO, IF, IBIAS, the test tone's), the IF pins' difference or IDD falls outside
  its window, the good parts' least .. greatest over the four corners and 20 fixed-seed
  mismatch samples at tt (seeds 1 to 20), widened only by a tester's resolution (1 mV,
  10 µA); a tester at one supply and temperature sees a narrower spread, so these windows
  are wide;
- a diagnostic that no tester can run: any node of the IP, internal ones included, 50 mV
  from the fault-free run, or IDD 5%;
- for every fault that the signature misses, conv at tt and at ss_hot: a miss under the
  conversion_gain row's 8 dB at ss_hot is an escape.

Fault-free: SIG 01111, PASS; 13.44 dB at tt and 13.32 dB at ss_hot (schematic core).

| test | flagged | of | coverage |
|---|---|---|---|
| self-test signature (PASS low) | 97 | 221 | 43.9% |
| tester DC (a pin, the IF pins' difference or IDD outside its window) | 144 | 221 | 65.2% |
| either of the two | 169 | 221 | 76.5% |
| escapes: signature misses under 8 dB at ss_hot | 8 | 124 misses | — |
| diagnostic (every node, not a tester's test) | 160 | 221 | 72.4% |

| kind | faults | signature | tester DC | either | escapes |
|---|---|---|---|---|---|
| short | 78 | 68 (87.2%) | 56 (71.8%) | 68 (87.2%) | 0 of 10 misses |
| bridge | 78 | 24 (30.8%) | 56 (71.8%) | 64 (82.1%) | 8 of 54 |
| open | 40 | 0 (0.0%) | 16 (40.0%) | 16 (40.0%) | 0 of 40 |
| gate open pulled to VSS | 12 | 0 (0.0%) | 8 (66.7%) | 8 (66.7%) | 0 of 12 |
| gate open pulled to VDD | 12 | 4 (33.3%) | 8 (66.7%) | 12 (100.0%) | 0 of 8 |
| named | 1 | 1 | 0 | 1 | — |

The windows (the good parts' spread, before the 1 mV and 10 µA guard): RF pins 1109 to
1227 mV, IF pins 445 to 982 mV, IBIAS 943 to 1027 mV, IDD 3.756 to 4.108 mA, the IF pins'
difference −16.3 to +13.8 mV (set by two of the mismatch samples); the LO and test pins sit
at 0 V. The IF difference's window is the 20 samples' range, about ±2σ of the mismatch, where
a tester would set its limit by its yield; each of the 64 faults that the difference alone
flags lies at least 21 mV beyond the window, so a window twice as wide flags the same. The
tester's DC and the signature together flag 76.5%; the DC reads at one supply and
temperature on a tester, where a good part spreads less than over these corners.

The signature flags 97 of 221 faults (43.9%) against the 80% aim: not met. On the 197
faults of the earlier campaign (the pulled gates aside) it flags 93 (47.2%), against 117
(59.4%) on the circuit before the noise design. The 24 faults that it no longer flags:

- the four opens of the Rdeg halves: the bypass MIM now carries the RF between the Gm
  pair's sources, so an open Rdeg raises the gain by 0.8 dB instead of cutting it;
- the twelve 1 kΩ bridges from csp or csn to VSS: 11.4 dB at tt, 8.8 dB at ss_hot;
- the eight 1 kΩ bridges from an IF node (a quad drain) to VSS: 7.1 dB at tt and 5.3 dB at
  ss_hot, and the signature reads 01100, PASS. These are the campaign's **8 escapes**. The
  bridge pulls one IF node down and unbalances the pair; the differential IF at the pins
  falls 6.3 dB (conv), more than the screen's 5.8 dB, and yet the −3 dB step reads 1: what
  the rectifier makes of the unbalanced pair was not examined (docs/failures.md 55). The
  tester's DC flags all eight.

The typical gain rose by about 0.8 dB with the noise design (12.32 to 13.08 dB, CI), and
the self-test's threshold stayed where it was (26.1 mV at the IF pins), so the screen now
sits about 5.8 dB of tone below the typical −3 dB step instead of 5 dB: gain losses up to
that pass. Of the 124 misses, 116 move the gain (at tt, against the fault-free 13.44 dB)
by less than the corners and crossings move a good part's (−3.73 to +2.52 dB about
typical, CI and make crossings), and 36 by less than the corners alone (−0.26 to
+2.30 dB): no screen by the gain at one tone can flag those and pass every good part. The
eight escapes (−6.3 dB) lie outside both. No design change aimed at the coverage has been
simulated yet (the three of docs/failures.md 50 re-read a table); the aim stays on the
pending list.

The named case, the resistive short across the transconductor's outputs: 99.1 Ω between csp and csn (the resistance that costs 10 dB on the final cell: `faults.py named`, the core bench's bisection at tt) reads 3.42 dB, 10.02 dB under the fault-free; it moves no DC (largest move under 1 nV), so the tester's DC misses it; the signature reads 00000 and flags it.

The misses, by class (every member of a class reads alike; the whole list, fault by fault,
is build/faults/summary.md and table.csv, generated, not committed):

| class | faults | SIG | tester DC | gain tt (dB) | gain ss_hot (dB) | escape |
|---|---|---|---|---|---|---|
| bridge_csp_rfp | 2 | 01111 | flagged | 13.70 | 10.71 | - |
| bridge_csp_sp | 2 | 01110 | - | 11.93 | 12.33 | - |
| bridge_csp_vss | 6 | 01110 | flagged | 11.37 | 8.79 | - |
| bridge_sp_vss | 3 | 01111 | flagged | 13.84 | 12.72 | - |
| open_XM1a_d | 2 | 01111 | - | 12.84 | 12.74 | - |
| open_XM1a_g | 2 | 01110 | - | 9.78 | 9.76 | - |
| open_pull_vss_XM1a_g | 2 | 01111 | - | 12.79 | 12.59 | - |
| open_XM1a_s | 2 | 01111 | - | 12.67 | 12.28 | - |
| bridge_csn_rfn | 2 | 01111 | flagged | 13.70 | 10.70 | - |
| bridge_csn_sn | 2 | 01110 | - | 11.93 | 12.34 | - |
| bridge_csn_vss | 6 | 01110 | flagged | 11.39 | 8.87 | - |
| bridge_sn_vss | 3 | 01111 | flagged | 13.84 | 12.73 | - |
| open_XM2a_d | 2 | 01111 | - | 12.83 | 12.70 | - |
| open_XM2a_g | 2 | 01110 | - | 9.79 | 9.78 | - |
| open_pull_vss_XM2a_g | 2 | 01111 | - | 12.79 | 12.56 | - |
| open_XM2a_s | 2 | 01111 | - | 12.67 | 12.25 | - |
| short_rdm_sp | 1 | 01111 | - | 13.78 | 13.39 | - |
| bridge_rdm_sp | 1 | 01111 | - | 13.44 | 13.31 | - |
| bridge_rdm_vss | 2 | 01111 | flagged | 13.87 | 12.83 | - |
| open_XRdega_r0 | 1 | 01111 | - | 14.25 | 14.03 | - |
| open_XRdega_r1 | 1 | 01111 | - | 14.25 | 14.03 | - |
| short_rdm_sn | 1 | 01111 | - | 13.78 | 13.39 | - |
| bridge_rdm_sn | 1 | 01111 | - | 13.44 | 13.31 | - |
| open_XRdegb_r0 | 1 | 01111 | - | 14.25 | 14.03 | - |
| open_XRdegb_r1 | 1 | 01111 | - | 14.25 | 14.03 | - |
| short_ifp_lop | 2 | 01110 | - | 12.16 | 10.27 | - |
| bridge_ifp_lop | 2 | 01111 | - | 12.85 | 11.73 | - |
| bridge_csp_ifp | 2 | 01110 | flagged | 10.29 | 9.84 | - |
| bridge_ifp_vss | 4 | 01100 | flagged | 7.13 | 5.29 | yes |
| open_XM3a_d | 2 | 01111 | flagged | 13.12 | 12.82 | - |
| open_XM3a_g | 2 | 01110 | - | 12.00 | 11.69 | - |
| open_pull_vss_XM3a_g | 2 | 01111 | flagged | 13.21 | 12.95 | - |
| open_pull_vdd_XM3a_g | 2 | 01110 | flagged | 11.16 | 9.97 | - |
| open_XM3a_s | 2 | 01111 | flagged | 13.25 | 12.99 | - |
| short_ifn_lon | 2 | 01110 | - | 12.16 | 10.26 | - |
| bridge_ifn_lon | 2 | 01111 | - | 12.84 | 11.73 | - |
| bridge_csp_ifn | 2 | 01110 | flagged | 10.28 | 9.83 | - |
| bridge_ifn_vss | 4 | 01100 | flagged | 7.12 | 5.28 | yes |
| open_XM4a_d | 2 | 01111 | flagged | 13.12 | 12.82 | - |
| open_XM4a_g | 2 | 01110 | - | 12.01 | 11.66 | - |
| open_pull_vss_XM4a_g | 2 | 01111 | flagged | 13.21 | 12.95 | - |
| open_pull_vdd_XM4a_g | 2 | 01110 | flagged | 11.15 | 9.95 | - |
| open_XM4a_s | 2 | 01111 | flagged | 13.25 | 12.99 | - |
| short_ifn_lop | 2 | 01110 | - | 12.17 | 10.28 | - |
| bridge_ifn_lop | 2 | 01111 | - | 12.85 | 11.74 | - |
| bridge_csn_ifn | 2 | 01110 | flagged | 10.28 | 9.82 | - |
| open_XM5a_d | 2 | 01111 | flagged | 13.12 | 12.82 | - |
| open_XM5a_g | 2 | 01110 | - | 12.00 | 11.65 | - |
| open_pull_vss_XM5a_g | 2 | 01111 | flagged | 13.21 | 12.95 | - |
| open_pull_vdd_XM5a_g | 2 | 01110 | flagged | 11.16 | 9.94 | - |
| open_XM5a_s | 2 | 01111 | flagged | 13.24 | 12.99 | - |
| short_ifp_lon | 2 | 01110 | - | 12.16 | 10.27 | - |
| bridge_ifp_lon | 2 | 01111 | - | 12.85 | 11.74 | - |
| bridge_csn_ifp | 2 | 01110 | flagged | 10.28 | 9.83 | - |
| open_XM6a_d | 2 | 01111 | flagged | 13.12 | 12.82 | - |
| open_XM6a_g | 2 | 01110 | - | 12.01 | 11.69 | - |
| open_pull_vss_XM6a_g | 2 | 01111 | flagged | 13.21 | 12.95 | - |
| open_pull_vdd_XM6a_g | 2 | 01110 | flagged | 11.17 | 9.95 | - |
| open_XM6a_s | 2 | 01111 | flagged | 13.24 | 12.99 | - |

## Noise

The stretch row's DSB noise figure over 1 to 10 MHz at tt is an estimate from `.noise`
(the noise bench): ngspice has no periodic noise analysis, so the quad is frozen at the
LO's two peaks, one switching pair on and then the other, and the two states' output
noise is averaged and referred to the DSB signal (meas/noise.py). It reads 13.44 dB at tt
(CI run of commit bd3a8d4, the drawn core extracted), 12.53 dB with the quad frozen before the DSB referral,
against the stretch row's 14 dB: met. At single IF frequencies:

| IF (MHz) | 1 | 2 | 5 | 10 | 1 to 10 (the row) |
|---|---|---|---|---|---|
| DSB noise figure (dB) | 13.55 | 13.48 | 13.43 | 13.41 | 13.44 |

![DSB noise figure against the IF](noise_figure.png)

The contributors to the IF noise over the band, each device's share of the total (the
bench prints every device above about 0.8%):

| contributor | share |
|---|---|
| Gm pair M1, M2 | 18.8% a device |
| split tails: bottom devices, cascodes | 6.3% and 2.7% each |
| Rdeg halves | 4.1% each |
| quad M3..M6 | 2.5% a device |
| RF termination (2 × 50 Ω) | 2.8% each |
| the source's 2 × 50 Ω (the reference) | 2.8% each |
| bleed: degeneration resistors, PMOS | 2.5% and 1.5% each |
| loads RL | 2.3% each |
| followers' sinks | 0.8% each |
| the rest (followers, self-test's off blocks, bias) | under 1.5% in all |

The design that took it there from 16.03 dB (docs/failures.md 52 and 53): a 0.9 pF MIM
between the Gm pair's sources bypasses Rdeg at the RF, so each split tail's noise current
closes through it instead of turning differential in the pair (the tails fell from 32% of
the noise to 18%) and Rdeg's own noise with it (15% to 8%); with less degeneration the
pair's Gm at the RF rose from about 9.8 to 13.9 mS (the model bench's fit at tt), so every
contributor after it counts for less. That alone cost IIP3 at the corner of most gain
(ss_cold), where the quad and the loads compress; the bleed was cut to 15 × its replica
so that the quad and RL carry 0.52 mA instead of 0.41 mA (RL W=2 L=3.6 keeps the drop at
0.42 V), and the LO couplers went from 1 to 2 pF. The price: the gain follows gm more
over the corners and crossings, 9.35 to 15.60 dB against 9.38 to 13.97 dB before (make
crossings), which the self-test rows hold.

What the estimate leaves out: the noise of the quad while it switches (both pairs
conducting near each LO crossing, where the quad's own noise reaches the IF), noise of
the LO source, noise folded from the LO's odd harmonics, and the flicker noise that the
switching converts; it also treats every source as white over the band. The figure is
therefore likely low for the quad and should be read as a floor.

## The behavioural model

model/bielt_mixer.va (OpenVAF) is the mixer path as its equations: the transconductor's
polynomial a1 v + a2 v² + a3 v³ on the RF port's voltage, commuted by tanh(v_LO / v_sw),
an odd term c3 of the IF voltage at the quad's drains (the quad's and the loads'
compression), an uncommutated second-order term b2 v² sized from an IIP2, the load and
the IF pole, the followers and the IF offset (model/README.md). Its bench (`model`) fits
every parameter at the corner from short block runs of the transistors, never from the
figure that a row compares it on: the Gm pair's DC sweep taken to its slope at the RF by
the degeneration's feedback law (a3 with the fourth power of the RF/DC slope ratio); the
quad, load and followers in a transient with the LO running; c3 from a two-tone run of the
quad and loads driven by currents; IIP2 and the offset from the worst of six fixed-seed
mismatch samples (seeds 1 to 6) of the mixer path under the iip2 bench's tones. It then
runs the model and the transistors' mixer path under conv's tone and the iip3 bench's two
tones.

From the CI run of commit 8b985c0 (the model bench at each corner; fitted figures from
its block runs, the transistors' figures from the mixer path with the core extracted; the
fits and the gain and IIP3 figures are those of the CI run of bd3a8d4 again, while the
six mismatch samples are other draws since rf_port became a cell of its own, which moved
the kit's draws, so the IIP2 and IF-offset columns changed):

| corner | a1 DC / RF (mS) | a3 (mA/V³) | c3 (1/V²) | k_sw | rl (Ω) | a_sf | gain: transistors / model (dB) | IIP3: transistors / model (dBm) | IIP2 set, worst of 6 (dBm) | IF offset (mV) | errors: gain / IIP3 / IIP2 (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9.27 / 13.93 | −69.0 | −0.416 | 0.782 | 666 | 0.958 | 13.08 / 12.90 | −2.89 / −3.11 | +46.21 | +18.77 | 0.18 / 0.22 / 0.08 |
| ss_hot | 7.76 / 12.82 | −67.3 | −0.473 | 0.710 | 774 | 0.943 | 12.82 / 12.50 | −3.40 / −3.39 | +35.10 | +21.34 | 0.32 / 0.01 / 0.09 |
| ss_cold | 9.07 / 15.76 | −98.6 | −0.277 | 0.812 | 741 | 0.955 | 15.38 / 15.19 | −3.68 / −3.83 | +38.52 | +22.46 | 0.19 / 0.15 / 0.07 |
| ff_cold | 11.31 / 15.37 | −81.1 | −0.440 | 0.820 | 565 | 0.963 | 12.98 / 12.78 | −3.17 / −3.27 | +50.52 | +16.33 | 0.21 / 0.10 / 0.06 |

Rows model_gain (locked), model_iip3_error and model_iip2_error hold each error to 1 dB at
every corner; all met. The six samples are the mixer path's, not the iip2 row's whole IP
(whose worst of 20 at tt is +46.19 dBm in the CI run of 8b985c0).
The bench costs about 100 CPU s a corner (two ngspice at a time).

Two tones over input power at tt (make two-tone, 2026-12-25, the final circuit: the
transistors' mixer path as mismatch sample 4, and the model beside it): the transistors'
IIP3 is −3.49 to −2.76 dBm from −40 to −20 dBm a tone and the model's −3.13 to −2.91 dBm;
above −17.5 dBm the model is outside its fit (the sweep marks it) and the transistors
compress harder.

![Two tones against input power, the transistors and the model](two_tone.png)

## The sequencer

rtl/sequencer.sv, synthesisable SystemVerilog, the single channel's form `sequencer` of
the core that the I/Q pair shares: a two-flop synchroniser on TEST_EN, reset
asserted asynchronously and released synchronously, 32 settling cycles and five steps of
12 cycles, outputs registered. Its self-checking bench (tones at, above and below the
screen level, a gain loss, a stuck or settling detector, every input order of the design
review) runs four times: on the RTL and on the netlist that Yosys synthesises onto the
kit's sky130_fd_sc_hd cells, each from power-up with RST_N low and with RST_N high (every
register unknown: TEST_EN low alone must clear every output before the first CLK edge);
55 checks a run, 220 in all, no failure and no unknown output (CI). The reset test fails on any X or Z output. The kit's stock OpenROAD flow places
and routes it on sky130hd and times three corners with a 5% derate: ss at 100 °C and at
−40 °C (1.60 V), the slower for the flip-flops' setup being −40 °C, and ff at −40 °C
(1.95 V); setup slack +0.662 ns at ss −40 °C (+0.690 ns at ss 100 °C), hold slack
+0.152 ns at ff, no routing violation (CI of 0a1bd33, the flow bench's reports, on two
threads). The pair's form, `sequencer_iq` (45 flip-flops, 22 pins), has the same bench
with both channels' verdicts and lo_ok: the single form's 55 checks with the channels
alike, and cases that set the channels apart (each channel 6 dB up or down, no IF or a
stuck detector in one), LO2 absent with both channels converting, lo_ok low in the
tone-off or in the last step only, and lo_ok rising late within the settling; 110 checks
a run, 440 in all, no failure and no unknown output; routed with setup slack +0.656 ns
and hold slack +0.091 ns, both at ss −40 °C, no routing violation (CI of 0a1bd33).

Timing at the pins: TEST_EN's fall clears `ten` about 2.7 ns later at ss and DONE, PASS and
SIG about 3.8 ns later (one-off timing runs of the routed layout of the RTL before the
pair's form, at ss −40 °C, not the flow's reports; not rerun on this RTL, nor at the fast
corner). The flow put one delay cell
(dlygate4sd3_1) between the synchroniser and the asynchronous clears of 13 flip-flops, to
hold the reset's release against the clock at ss −40 °C (0.07 ns of room without it,
against the 0.1 ns that the flow asks); it is a real check, and the cost is those 1.3 ns
on the clear. The routed netlist of this RTL (CI of 0a1bd33) holds one dlygate4sd3_1
again (its nets not re-read); the pair's form's holds none.

## The drawn Gilbert core

![The drawn Gilbert core](gilbert_core_layout.png)

layout/gilbert_core.tcl draws the core in Magic from the kit's device generators: two
mirrored single-balanced halves on a common centroid, each device's a and b units on a
diagonal, dummies at the row ends, the two Rdeg halves mirrored on the centre line, and a
p+ guard ring. 1894 µm², zero DRC errors in the kit's KLayout deck and in Magic's full rules, LVS
matched (CI, signoff/gilbert_core.toml). The rows simulate its extraction, capacitance only, with each
device's fingers joined (layout/merge_fingers.py), which signoff's pex check holds to the
schematic and to Magic's capacitance.

## The I/Q pair (bielt_iq)

`bielt_iq` is a second top level beside `bielt`: two of the single channel's mixer
chains on one RF port, their LO in quadrature from a CML divide-by-2 of a 4.8 GHz input,
with the loopback self-test of the single channel over both channels and the divided LO:
the attenuator, a rectifier and comparator on each channel's IF pins, an LO2 amplitude
detector (lo_detect) and the pair's form of the sequencer. Its rows are the project's
own, in signoff/bielt_iq.toml (kind models, the four corners of the lock); both channels'
Gilbert cores are the drawn core's extraction.

```
 LO2P/LO2N ─► lo_divider: 1.15 pF couplers, CML master-slave ÷2 ─► I (master) ─► lo_buffer ─► channel I's LO couplers
    │                                                           └► Q (slave)  ─► lo_buffer ─► channel Q's LO couplers
    └► lo_detect (on while ten) ─► lo_ok ─────────────────────────────────────────────────────────────────┐
 IBIAS ─► iq_bias ─► 100 µA into each tail_mirror; vbd (VDD/2 over a res_high_po) to the divider's and buffers' tails
 RFP/RFN ─► rf_port: 2 × 50 Ω to VRF ─► the Gm gates of both channels                                      │
 channel I: tail_mirror + gilbert_cell + if_buffer ─► IFIP/IFIN ─► rectifier ─► comparator ─► verdict_i ─┤
 channel Q: the same                               ─► IFQP/IFQN ─► rectifier ─► comparator ─► verdict_q ─┤
 TSTP/TSTN ─► attenuator (a0, a1, tone) ─► the RF port                                                     ▼
 CLK, TEST_EN, RST_N ─► sequencer_iq (RTL, d_cosim) ─► a0 a1 tone ten; PASS, DONE, SIG[9:0] = {SIG_I, SIG_Q}
```

### Pins

| pin | kind | drive or load (as the iq bench applies it) |
|---|---|---|
| VDD, VSS | supply | as `bielt` |
| RFP, RFN | RF in | 100 Ω differential on chip (rf_port), both channels' Gm gates; AC-couple the source |
| LO2P, LO2N | LO in | 4.8 GHz (4.70 to 5.00 GHz for an LO of 2.35 to 2.50 GHz), 0.6 V peak-to-peak differential open-circuit, 50 Ω a side, 50 ps edges; AC-coupled on chip (1.15 pF each into the divider's clock gates, 1 kΩ from 0.7 VDD) |
| IFIP/IFIN, IFQP/IFQN | IF out | each pair as IFP/IFN: 2 pF from each pin to VSS and 10 kΩ between |
| IBIAS | bias in | 100 µA into the pin, through 50 Ω |
| TSTP, TSTN | test tone | in test: −25 dBm at 2.42 GHz from 100 Ω differential; else a 100 Ω source at 0 V |
| CLK | digital in | 50 MHz, 0/VDD, 100 ps edges, through 50 Ω (the sequencer and both comparators) |
| TEST_EN, RST_N | digital in | as `bielt`: TEST_EN's rise starts a test, either low clears it |
| PASS, DONE, SIG[9:0] | digital out | 10 fF each; SIG = {SIG_I, SIG_Q}, each {b_off, b0, b1, b2, b3} (SIG9 is I's b_off, SIG4 Q's) |

The iq bench drives LO2 as a trapezoid; the self-test's bench, as a tester's synthesiser
would, as a sine of the same swing (see The pair's self-test).

### Blocks

- **rf_port** (rfp rfn vrf vss): the single channel's termination, now a block (above).
  Both channels' tail_mirrors drive its VRF.
- **iq_bias** (ibias ibias_i ibias_q vbd vdd vss): IBIAS into an NMOS diode (W=80 L=4),
  a 1/10 copy into an LVT PMOS diode and two 10× LVT PMOS copies (W=160 L=4, sigma
  0.254% between them over 20 samples) into the channels' tail_mirrors, so each channel
  sees the single channel's 100 µA; and vbd, a unit nfet (W=4 L=0.5) carrying VDD/2 over
  a res_high_po, held by a small amplifier: 50.5 µA at tt, 38.3 µA at ss_hot, 65.9 µA at
  ff_cold, so that a CML stage's tail × load holds over the resistor corners. 0.285 mA
  from VDD at tt. It is the pair's one feedback loop, and it is slow and underdamped: from
  power-up its unit current reaches half its value in 76 to 125 ns at the corners, so the
  divider starts 86 to 143 ns after power-up (the plan asks 20 ns), and a small-signal
  current into its regulated node peaks the closed loop's impedance 50 to 55 dB over its
  low-frequency value, about 30 degrees of phase margin (its block bench; docs/failures.md
  79, 80; on the pending list).
- **lo_divider** (lo2p lo2n ip in qp qn vbd vdd vss): two CML latches in a loop (clock
  pair W=64 L=0.3, tracking W=16, regenerating W=12, 680 Ω res_high_po loads, 15-unit
  tails), clocked in antiphase by LO2 through 1.15 pF couplers onto gates biased at
  0.7 VDD; I from the master, Q from the slave, which lags it by 90°. 1.50 mA at tt (its block bench on
  the real bias).
  The clock pairs are sized for the quadrature under mismatch (offset sigma ~1.3 mV by
  the kit's Vth mismatch; 0.167 degrees a mV of offset in a static-offset run of the iq
  bench at tt, 2026-12-25); an LVT device charges the couplers at power-up.
- **lo_buffer** (inp inn outp outn vbd vdd vss), one a phase: an NMOS pair (W=16.8,
  ~27 fF at the input) on 860 Ω loads with a 30-unit tail, into the channel's 2 pF
  couplers. It works past its output pole, so the LO at the gates goes as its tail
  current over the gates' capacitance. 1.48 mA each at tt; together 2.95 mA against the
  plan's 2.5 (docs/failures.md 71).
- **lo_detect** (lo2p lo2n ten lo_ok vdd vss): LO2's amplitude against a replica, powered
  only while `ten`. Each pin drives, through a 0.2 pF coupler, one gate of a pair of LVT
  followers (W=16 L=0.15) whose common source s1 follows the higher gate; a replica pair
  has its gates at vb ± Voff, Voff (40 to 46 mV) a resistor ratio of an NMOS diode's
  voltage near its zero-temperature-coefficient current, so the trip point holds with VDD
  and temperature; a two-stage comparator (standard-Vt PMOS pair W=32 L=1) and a kit
  nor2 with `ten` give lo_ok = ten and (s1 > s2), a full-swing level, 0 while `ten` is
  low. It trips at 0.230 to 0.267 Vpp of LO2 at the corners (0.222 to 0.276 at the
  crossings), lo_ok rises 23 to 44 ns after `ten` with 0.6 Vpp, and it takes 40 to 86 µA
  while `ten` is high; each pin sees 15 fF with `ten` high and 12.5 fF with it low, alike
  on both (docs/blocks.md). Under mismatch the 0.2 Vpp bound does not hold: high in 3 of 8
  samples at tt (docs/failures.md 84; pending).

### Results by corner

From the CI run of commit 0a1bd33 (`signoff run signoff/bielt_iq.toml`, 2026-12-25; lo_detect and the sequencer added moved the figures of 8b985c0's run by at most 0.001 dB of gain, 0.002 degrees and 0.002 V): the iq bench,
RF 2.42 GHz at −30 dBm available from 100 Ω, LO2 4.8 GHz, IF 20 MHz over one 50 ns
window; both channels' cores extracted, every other block on its schematic. At the
corners there is no mismatch, so the two channels read alike.

| figure | tt | ss_hot | ss_cold | ff_cold | row |
|---|---|---|---|---|---|
| conversion gain, each channel (dB) | 12.99 | 12.34 | 15.08 | 12.51 | iq_gain ≥ 8 |
| gain imbalance (dB) | 0.0001 | 0.0001 | 0.000004 | 0.0008 | iq_gain_imbalance ≤ 0.2 |
| phase error (deg) | 0.001 | 0.0009 | 0.0006 | 0.001 | iq_phase_error ≤ 2 |
| supply current, test mode off (mA) | 12.74 | 11.44 | 11.38 | 14.50 | iq_supply_current ≤ 15 at tt |
| LO at the quad gates, fundamental (V peak) | 0.620 | 0.398 | 0.543 | 0.813 | ≥ 0.385 planned |
| each channel's two tails (mA) | 2.612 | 2.598 | 2.551 | 2.637 | — |
| least VDS − VDSAT, quad / tail cascode / tail bottom / Gm (V) | 0.088 / 0.096 / 0.114 / 0.461 | 0.154 / 0.084 / 0.123 / 0.131 | 0.154 / 0.062 / 0.140 / 0.230 | **0.013** / 0.128 / 0.104 / 0.755 | ≥ 0.05 planned |
| the same, divider clock pair / divider tail / buffer pair / buffer tail (V) | 0.081 / 0.244 / **0.014** / 0.373 | **−0.019** / 0.139 / 0.125 / 0.219 | **0.050** / 0.157 / 0.121 / 0.252 | 0.193 / 0.349 / **−0.042** / 0.540 | ≥ 0.05 planned |

Under mismatch (the iq_image_rejection row, 20 fixed-seed samples at tt, the same CI
run): the image rejection is 24.50 dB at its worst (sample 2; 24.50 to 55.21 dB, three
samples under 30), against 30 dB: not met, on the pending list. Over the 20 samples of
8b985c0's run (the same draws; not re-read from 0a1bd33's) the
imbalance reaches 0.65 dB and the phase error 5.31° (both sample 2), the gain stays
within 12.54 to 13.08 dB and the current within 12.32 to 13.09 mA. The IF phase error
has a sigma of 2.50°: the LO's quadrature at the quad gates 0.40° of it, the two
channels' own phase mismatch 2.29° (computed from the run's records, meas.iq's DFT at
the gates and at the IF).

What sets the channels' mismatch (docs/failures.md 78; a study with mismatch on in one
group of devices at a time over the same 20 draws): tail_mirror, 2.39° of the 2.50°. The
quad's DC current is the tail's less the bleed's (1.3 − 0.78 mA a side), so a tail or
bleed-replica error shows about 2.5 and 1.5 times in it, and the quad's gm sets a pole at
its sources near the RF whose phase follows it. The Gm pair, the quad's own mismatch and
the IF buffer add under 0.02° each. The cures are in the single channel's tail_mirror
and bleed, which bielt shares: none is simulated yet.

The crossings, LO2's duty and the block benches at the corners are in docs/blocks.md:
each channel converts with at least 9.53 dB at the seven crossings (fast devices, low
resistors, 1.62 V, 125 °C), the LO at the gates is at least 0.393 V there, and 0.5% of
LO2's duty costs 0.21 degrees each way (make iq-duty, tt).

The plan's tighter budgets, against what the pair gives: imbalance 0.1 dB and phase
error 1° at every corner (met by a wide margin at the corners, which have no mismatch);
image rejection 35 dB at every corner (the corners read the measurement's 80 dB cap) and
30 dB at the worst of 20 samples at tt (24.50 dB, not met); the buffers' 2.5 mA (2.95 mA);
the divider's 1.5 mA (1.50 mA); iq_bias's 0.3 mA (0.285 mA); the pair's 15 mA (12.74 mA).

### The pair's self-test: procedure, signature and margins

With the RF pins open, a −25 dBm tone at 2.42 GHz on TSTP/TSTN, LO2 running, CLK at
50 MHz and RST_N high, raise TEST_EN. The procedure is the single channel's (The
self-test, above): the sequencer (`sequencer_iq`) synchronises TEST_EN, powers both
rectifiers and comparators and lo_detect (`ten`), lets them settle for 32 cycles with the
tone off, then runs the five steps of 12 cycles, tone off and 0, −3, −6, −9 dB; both
channels are read in every step, each step's bit of a channel the majority of its last
three decisions, and lo_ok is sampled with them and recorded at the end of each step.
DONE rises about 1.89 µs after TEST_EN (1.946 µs in the bench, TEST_EN at 60 ns), with

    SIG[9:0] = {SIG_I, SIG_Q}, each {b_off, b0, b1, b2, b3}
    PASS = I's rule and Q's rule and lo_ok high at the end of all five steps
    a channel's rule: b_off = 0, b1 = 1 and b0 ≥ b1 ≥ b2 ≥ b3

| SIG_I SIG_Q | PASS | reading |
|---|---|---|
| 01110 01110, 01111 01111 (or mixed) | 1 if lo_ok held | both channels convert the screen's tone; 01111 where the gain is highest |
| 00000 00000 | 0 | nothing converts: no LO, no bias, or the tone 10 dB low |
| one channel 00000 or 01000, the other passing | 0 | that channel lost its gain (a defect in its Gm, quad, loads or LO buffer) |
| 1xxxx in a channel | 0 | that channel's detector reads a tone with the tone off |
| a passing pattern in both | 0 | lo_ok was low in a step: LO2 absent or under 0.2 Vpp while the divider ran free |

The self-test's bench drives LO2 as a sine of 0.6 Vpp from 50 Ω a side (a tester's
synthesiser at 4.8 GHz): the weaker drive of the two for the divider and lo_detect (its
fundamental 13.5% under the trapezoid's of the same swing), and a third cheaper to
simulate than the trapezoid's corners, which kept the pair's bist inside its CI budget
(docs/failures.md 87). With the iq bench's trapezoid the bist reads the same at ss_hot
(make iq-records: SIG 01110 01110, IF 39.35 mV at −3 dB against the sine's 39.28).

Margins in dB of tone, by corner and channel: the pass margin is the −3 dB step's IF
over the threshold, the fail margin the same with the tone 10 dB lower (its record's own
IF); thresholds are the single channel's (the rectifier_law block bench, above: the same
rectifier and comparator on the same IF load). I and Q read alike to 0.01 mV at the
corners, which have no mismatch, so one figure stands for both.

| corner | IF at 0 dB (mV) | IF at −3 dB (mV) | threshold (mV) | pass margin, I / Q (dB) | IF at −3 dB, tone −10 dB (mV) | fail margin, I / Q (dB) | SIG_I SIG_Q |
|---|---|---|---|---|---|---|---|
| tt | 63.69 | 45.31 | 26.55 | +4.64 / +4.64 | 14.34 | −5.35 / −5.35 | 01110 01110 |
| ss_hot | 56.19 | 39.28 | 27.22 | **+3.19** / +3.19 | 12.43 | −6.81 / −6.81 | 01110 01110 |
| ss_cold | 85.84 | 61.70 | 28.04 | +6.85 / +6.85 | 19.54 | **−3.14** / −3.14 | 01111 01111 |
| ff_cold | 62.46 | 45.41 | 26.84 | +4.57 / +4.57 | 14.38 | −5.42 / −5.42 | 01110 01110 |

ss_hot is CI's row (iq_signature_pass; CI of 0a1bd33, the same figures as the run of 0d70261's tree outside CI), the other corners and the tone −10 dB
records are make iq-records (docs/blocks.md, the tree of 9118598, 2026-12-25). Against
the single channel the pair's IF at the 0 dB step is 0.74 to 1.10 dB lower (the
attenuator drives both channels' Gm gates on the port; not traced further) and its pass
margin 0.72 to 1.10 dB smaller. As the single channel's, these margins are for settled
levels, and the fail margins are smaller than listed. Settled, ss_hot keeps 3.19 dB
against what the corners do not hold: the threshold's mismatch (0.77 dB at most over 20
samples at tt, the single channel's thr_mm row) and the crossings, where the threshold
moves −1.35 to +1.72 dB with the supply and the single channel keeps little or no pass
margin at the crossing of least gain (above). The pair's self-test has not been run at
the crossings or under mismatch.

The records (make iq-records): the pair passes from power-up (SIG 01110 01110, DONE at
2.886 µs, TEST_EN at 1 µs); it is flagged with the tone 10 dB lower at every corner, with
LO2 absent at ss_hot and ff_cold, and with IBIAS absent; and a 110 Ω bridge across the Q
channel's Gm drains reads SIG 01111 00000: I keeps its rule, Q fails it (its IF 16.87 mV
at −3 dB against I's 47.18), so the signature names the channel.

What lo_ok adds (I2): with LO2 absent the divider of these corners runs free away from
2.42 GHz or not at all, so the records above are flagged by their IF as well; lo_ok is
what flags a part whose divider runs free near the tone. lo_detect's bench shows lo_ok
low with LO2 absent (the divider running free on the pins) at every corner and crossing,
and the pair's logic bench shows a part whose two channels both convert, with lo_ok low,
flagged (and catches the planted fault that drops lo_ok from the rule).

### What the pair does not have yet

- Its self-test at the crossings and under mismatch (run at the four corners only), and
  lo_detect's 0.2 Vpp bound under mismatch (high in 3 of 8 samples at tt; pending).
- A drawn divider or buffer: the LO path is schematic, with wire-load estimates in
  bielt_iq_analog (the divider's outputs 10 fF, the buffers' outputs 20 fF a side).
- A model of the pair.
- The image rejection at its worst mismatch sample (above), and the stacked devices'
  50 mV margins in the LO path and at the quad where the LO is largest.
- A start within 20 ns of power-up, and a well-damped bias loop (iq_bias, above).

## What is not met

- The defect campaign's aim: the signature flags 43.9% of the spot defects against the
  80% aim, and 8 faults escape (they read PASS and convert under 8 dB at ss_hot); the noise
  design lowered the coverage from 59.4% (see The spot-defect campaign; docs/failures.md
  55). No design change aimed at it has been simulated yet.
- The comparator's own bench at ss_cold and 0.6 V common mode: every evaluation resolves
  in time, but its ramp and margin checks read 0 there (hysteresis −2.8 mV from the
  decisions' residue on the 30 kΩ sources; docs/failures.md 29 and 31, three attempts).
  The threshold's mismatch row, which holds this effect, is met. At ss, 1.62 V, −40 °C its
  t_sa1 measure finds nothing and signoff sim voids that run, so `make crossings` exits 1.
- At the crossings and corners, stacked devices under the plan's 50 mV of VDS − VDSAT:
  VRF's bias PMOS 0.036 V at ss_hot (conv_cell) and the split tail's cascode 0.049 V
  (conv_cell; 0.050 V in conv) at ss devices, low resistors, 1.62 V, 125 °C; and two
  figures short of the plan's budgets with their rows met: 9.35 dB of gain against the
  10 dB budget and 0.60 dB of attenuator step error against 0.4 dB (docs/blocks.md,
  docs/failures.md 25).
- The gain's spread: 2.3 dB over typical at ss_cold against the plan's 1.5 dB, the price
  of the noise figure (docs/failures.md 53); the self-test rows hold it.
- The self-test under mismatch at the crossing of least gain (ff devices with low
  resistors and capacitors, 1.62 V, 125 °C): it fails there, since a good part can read
  FAIL; the −3 dB step sits close to the threshold, which does not follow the gain (The
  self-test, above). The project's run at that point is without mismatch (bist PASS,
  SIG 01100, make crossings) and prints no out − thr; on the pending list
  (selftest_crossing_mismatch).
- Not checked here: antenna rules on the drawn core, the core's wire resistance (its
  extraction is capacitance only), mismatch at the other corners and crossings (the model
  bench's six samples aside), and the noise of the clocked self-test circuits.
- The I/Q pair's image rejection at its worst mismatch sample: 24.50 dB against 30 dB
  (sample 2 of 20 at tt, CI of 8b985c0), set by the channels' tail_mirrors (The I/Q pair,
  above); its stacked devices under the 50 mV budget in the LO path and at the quad
  where the LO is largest (iq_margins); its start from power-up, 86 to 143 ns against
  the plan's 20 ns (iq_start); and iq_bias's underdamped loop (iq_bias_loop), all on the
  pending list.
- lo_detect's 0.2 Vpp bound under mismatch: high in 3 of 8 samples at tt
  (lo_detect_mismatch); and CI's time: 43 min 21 s against the 30 minutes aimed at, on a
  shared machine, and the self-test's rows at about 21 core-minutes against 20 (CI of
  f73e7ca; ci_wall_time, iq_selftest_cost); both on the pending list.
