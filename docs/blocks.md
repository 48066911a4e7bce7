# Block bench records

The block benches (benches/blocks/) are `[[bench]]` entries of signoff/bielt.toml with no
row. They run through `signoff sim` on the schematics (`--schematic`): `make blocks` at
tt, `make corners` at the four corners, `make crossings` at the crossings. Each figure
below names the bench and the point that made it; all are from the schematic unless a
line says the drawn core was extracted. Runs not listed were not made. The figures are of
the circuit now in src/: the blocks' corner runs of 2026-12-24 (every block but the Gilbert
cell is as it was then), conv_cell at the corners and every crossing run of 2026-12-25,
after the Gilbert cell's noise design (docs/failures.md 53).

## The corners (make corners)

### Mixer chain: tail_mirror, gilbert_cell, if_buffer (conv_cell)

conv_cell (signoff sim --schematic at the four corners, 2026-12-25, the circuit that src/
holds): the mixer chain alone on the IP's pin drive, RF 2.405 GHz at −30 dBm from
100 Ω differential, LO 0.6 V peak-to-peak from 50 Ω a side, IF loaded with 2 pF each,
10 kΩ between and the rectifier's 0.2 pF (estimate). Margins are each stacked device's
least VDS − VDSAT over the window with LO and RF running (tails, Gm, quad) or at the
operating point (bleed, follower, sink, VRF's PMOS), in volts.

| corner | gain (dB) | core only (dB) | supply (mA) | VRF (V) | IF DC at the pins (V) | tail bottom | tail cascode | Gm | quad | bleed | follower | sink | VRF PMOS |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 13.46 | 13.83 | 3.97 | 1.162 | 0.753 | 0.112 | 0.090 | 0.444 | 0.301 | 0.624 | 0.953 | 0.485 | 0.343 |
| ss_hot | 13.35 | 13.86 | 3.90 | 1.227 | 0.512 | 0.123 | 0.080 | 0.145 | 0.237 | 0.589 | 0.985 | 0.172 | **0.036** |
| ss_cold | 15.74 | 16.13 | 3.80 | 1.214 | 0.445 | 0.143 | 0.057 | 0.213 | 0.311 | 0.731 | 1.105 | 0.236 | 0.139 |
| ff_cold | 13.27 | 13.60 | 4.11 | 1.109 | 0.982 | 0.100 | 0.121 | 0.711 | 0.329 | 0.636 | 0.923 | 0.761 | 0.609 |

The whole IP with the drawn core extracted (conv, a row bench) gives its own figures in
the sign-off run (README). VRF's PMOS, a bias source into a diode, keeps 0.036 V at
ss_hot: its margin is about VBP + |Vtp| − VRF whatever its size (docs/failures.md 25);
on the pending list (crossings_margins).

### if_buffer (if_buffer)

The followers on their load (2 pF each, 10 kΩ between, 0.2 pF of rectifier), gates from
VDD − 0.45 V through 1.1 kΩ a side, VBN from the bias contract.

| corner | out DC (V) | follower current (mA) | sink margin (V) | follower margin (V) | gain at 5 / 20 MHz (dB) |
|---|---|---|---|---|---|
| tt | 0.710 | 0.590 | 0.444 | 0.997 | −0.369 / −0.369 |
| ss_hot | 0.538 | 0.582 | 0.196 | 0.957 | −0.476 / −0.477 |
| ss_cold | 0.475 | 0.583 | 0.255 | 1.072 | −0.368 / −0.367 |
| ff_cold | 0.889 | 0.590 | 0.680 | 1.021 | −0.335 / −0.334 |

### attenuator (attenuator, port_load)

attenuator: a −25 dBm tone into the attenuator on the port's test-mode load; step errors
from the transient's DFT (AC agrees within 0.01 dB); with tone low, the capacitance it
adds to each RF pin and the DC current from the port (0 at every corner).

| corner | −3 / −6 / −9 dB step error (dB) | insertion loss (dB) | off load a pin (fF) | port with − without the hardware, off (dB) |
|---|---|---|---|---|
| tt | −0.015 / +0.043 / −0.089 | −3.56 | 58.6 | −0.049 |
| ss_hot | −0.144 / +0.108 / −0.126 | −4.66 | 63.5 | −0.055 |
| ss_cold | +0.074 / +0.126 / +0.091 | −3.52 | 62.3 | −0.054 |
| ff_cold | +0.122 / −0.050 / −0.024 | −2.59 | 51.6 | −0.044 |

### rectifier (rectifier_law, rectifier_offset)

rectifier_law: the rectifier on a 20 MHz differential sine through 100 Ω a side at 0.7 V
DC, out and thr loaded by the comparator in precharge (on its own supply), the amplitude
read at the rectifier's pins; out − thr averaged over 300–500 ns. The threshold is the
amplitude at which out = thr; the target is 26.1 mV (5 dB of tone below the −3 dB step).

| corner | threshold (mV) | against 26.1 mV (dB) | out − thr at 0 / 15 / 26 / 50 / 100 / 200 mV (mV) | ripple at 26 mV (mV pp) | supply, ten high / low (µA) | high-pass (MHz) |
|---|---|---|---|---|---|---|
| tt | 26.55 | +0.15 | −20.9 / −13.4 / −1.1 / +30.6 / +90.4 / +155.7 | 1.6 | 237.5 / 0.001 | 2.86 |
| ss_hot | 27.22 | +0.37 | −15.9 / −10.7 / −1.5 / +25.1 / +81.4 / +155.4 | 1.6 | 224.1 / 0.023 | 2.10 |
| ss_cold | 28.04 | +0.62 | −36.4 / −23.0 / −4.3 / +39.0 / +113.9 / +184.8 | 3.0 | 246.8 / 0.00004 | 2.01 |
| ff_cold | 26.84 | +0.24 | −22.8 / −14.5 / −1.6 / +30.3 / +87.1 / +142.1 | 1.6 | 254.7 / 0.0003 | 3.88 |

With the comparator's 1.2 pF input capacitors as its load (docs/failures.md 29) the
threshold reads 0.15 dB higher at tt than with the 50 fF load this bench had before
(26.12 mV); the threshold's mismatch row (thr_mm) runs with the real comparator and holds
it. Input capacitance with ten low: 473 fF a pin at tt (425–490 fF over the corners).

rectifier_offset (D2): a 30 or 45 mV IF offset between the inputs, either there before
`ten` rises (the MIMs hold it) or stepping in as `ten` rises. Read at the tone-off step's
decisions (840–880 ns after `ten`, after the sequencer's 32 settling cycles) and settled
(1.6–1.7 µs after), as a shift of out − thr in dB of tone against the run with no offset.
An offset there before `ten`: under 10⁻⁶ dB at every corner. An offset stepping in with
`ten`, at the read: 0.001–0.009 dB at tt, 0.013–0.050 dB at ss_hot, 0.09–0.42 dB at
ss_cold, under 0.001 dB at ff_cold, tone off and at the threshold tone; settled: nothing.
With no offset and the tone off, out − thr at the read is within 0.04 mV (ss_hot) to
1.3 mV (ss_cold) of its settled value.

### comparator (comparator)

The comparator with both inputs through the rectifier's output shape (two sections of
15 kΩ and 1 pF), an idle replica as the undisturbed reference, CLK 50 MHz from a kit
buffer, read by a flip-flop on CLK's falling edge; offset and hysteresis from ramps,
decisions at ±2 mV about the offset and absolute, the clear check, the count of
unresolved evaluations and the latest CLK to out over every evaluation (reltol 1e-4).
signoff sim at each corner, this comparator (docs/failures.md 29); 0.6 / 0.9 / 1.2 V
common mode:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| offset (mV) | −0.09 / 0.04 / 0.02 | −0.09 / 0.19 / 0.00 | −0.11 / 0.03 / 0.00 | −0.09 / 0.02 / 0.00 |
| hysteresis (mV) | −2.86 / −1.88 / −2.05 | −2.83 / −2.62 / −2.59 | −2.76 / −2.01 / −1.84 | −2.80 / −1.34 / −1.52 |
| unresolved evaluations | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| worst CLK to out (ns) | 3.83 / 1.26 / 1.20 | 3.49 / 1.95 / 1.89 | 7.32 / 1.75 / 1.82 | 4.45 / 0.89 / 0.88 |
| supply, ten high at 50 MHz (µA) | 86 / 137 / 190 | 95 / 145 / 198 | 69 / 119 / 174 | 82 / 134 / 185 |
| supply, ten low, DC (nA) | 0.5 | 13 | 0.05 | 0.19 |
| common-mode kickback peak (mV) | 75 / 159 / 261 | 83 / 165 / 269 | 54 / 140 / 251 | 74 / 160 / 264 |
| differential kickback peak (mV) | 19.3 / 14.5 / 14.1 | 19.3 / 15.6 / 8.9 | 14.8 / 11.0 / 9.7 | 19.3 / 18.4 / 14.4 |
| functional_failures | 0 | 0 | 2 | 0 |

The two failures at ss_cold are the ramp and margin checks at 0.6 V (docs/failures.md
31; pending: comparator_low_cm). thr_mm over its 20 samples at tt: worst 0.768 dB, σ
0.38 dB (signoff sim thr_mm; the row's figure in CI is in the README).

### sequencer_cosim (sequencer_cosim)

The RTL through its bridges and kit buffers, the verdict 0 through the settling and the
tone-off step and 1 after: DONE at 2.031 µs (TEST_EN at 150 ns), SIG 01111 and PASS,
`ten` off at the end, at every corner.

## The crossings (make crossings)

The points: slow and cold at both supply ends (ss_cold's devices and passives at 1.62
and 1.98 V, −40 °C); fast and hot at low supply (ff_cold's devices and passives, 1.62 V,
125 °C); and passives against transistors: ff devices with high resistors and
capacitors (ff_rhigh) and ss devices with low ones (ss_rlow), each at 1.62 V and 125 °C
and at 1.98 V and −40 °C. benches/crossings.toml adds ff_rhigh and ss_rlow to the
corner table for these runs only.

### The whole IP's conversion, the drawn core extracted (conv)

From `make crossings` on 2026-12-25, on the tree of commit 38e0102 (the circuit that src/
holds: the bypass MIM, the bleed at 15 x, RL W=2 L=3.6, 2 pF LO couplers; later commits
changed comments and file layout only), J=3:

| point | gain (dB) | supply (mA) | tail bottom | tail cascode | Gm | quad | bleed | follower | sink |
|---|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, −40 °C | 15.38 | 3.80 | 0.143 | 0.061 | 0.211 | 0.309 | 0.638 | 1.067 | 0.178 |
| ss, 1.98 V, −40 °C | 15.60 | 3.98 | 0.146 | 0.122 | 0.490 | 0.335 | 0.656 | 1.065 | 0.524 |
| ff, 1.62 V, 125 °C | **9.35** | 4.02 | 0.074 | 0.080 | 0.386 | 0.254 | 0.378 | 0.764 | 0.347 |
| ff, R/C high, 1.62 V, 125 °C | 11.45 | 4.00 | 0.132 | 0.103 | 0.235 | 0.209 | 0.386 | 0.855 | 0.243 |
| ff, R/C high, 1.98 V, −40 °C | 15.27 | 4.08 | 0.153 | 0.149 | 0.567 | 0.276 | 0.561 | 0.995 | 0.599 |
| ss, R/C low, 1.62 V, 125 °C | 10.57 | 3.91 | 0.066 | **0.050** | 0.303 | 0.292 | 0.496 | 0.847 | 0.255 |
| ss, R/C low, 1.98 V, −40 °C | 13.02 | 3.98 | 0.093 | 0.086 | 0.641 | 0.407 | 0.647 | 0.967 | 0.651 |

Margins in volts, as conv prints them (least over the window, LO and RF running). The
least gain, 9.35 dB at fast devices, 1.62 V and 125 °C, meets the specification's 8 dB and
the 9 dB asked of the noise design at the crossings, and misses the plan's 10 dB budget;
that point is kept as two rows of the project's configuration (crossing_gain_fast_hot,
crossing_tail_margin_fast_hot). The tail cascode keeps 0.050 V at ss, low resistors,
1.62 V, 125 °C (0.047 V before the noise design, whose bleed change left the tails as they
were: the difference is the quad's source node). With the degeneration bypassed at the RF
the gain follows gm more: 9.35 to 15.60 dB over the points, against 9.38 to 13.97 dB before.
Before the tail mirror was mended the tail's bottom device kept 0.027 V (ss, R/C low, hot)
and 0.036 V (ff, hot) there.

### The blocks (schematic)

conv_cell (mixer chain alone; same run):

| point | gain (dB) | tail bottom | tail cascode | Gm | quad | sink | VRF PMOS | IF DC (V) |
|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, −40 °C | 15.74 | 0.143 | 0.057 | 0.213 | 0.311 | 0.236 | 0.139 | 0.445 |
| ss, 1.98 V, −40 °C | 15.95 | 0.146 | 0.118 | 0.492 | 0.335 | 0.583 | 0.423 | 0.802 |
| ff, 1.62 V, 125 °C | 9.79 | 0.075 | 0.079 | 0.387 | 0.268 | 0.386 | 0.218 | 0.726 |
| ff, R/C high, 1.62 V, 125 °C | 11.93 | 0.132 | 0.100 | 0.238 | 0.220 | 0.293 | 0.083 | 0.632 |
| ff, R/C high, 1.98 V, −40 °C | 15.61 | 0.153 | 0.145 | 0.572 | 0.273 | 0.671 | 0.484 | 0.891 |
| ss, R/C low, 1.62 V, 125 °C | 11.06 | 0.066 | 0.049 | 0.301 | 0.309 | 0.288 | 0.185 | 0.628 |
| ss, R/C low, 1.98 V, −40 °C | 13.32 | 0.093 | 0.084 | 0.640 | 0.411 | 0.694 | 0.565 | 0.913 |

The blocks below do not hold the Gilbert cell; the same run gave their figures again as
recorded here from the run of 2026-12-24 (the attenuator's insertion loss and the
rectifier's thresholds, read at every point, are equal to the digits shown). At
ss, 1.62 V, −40 °C the comparator bench's voided run (see below) made `make crossings`
exit 1, after every point had run.

if_buffer: out DC 0.475–0.889 V, sink margin 0.196 V (ss, 1.62 V, 125 °C) to 0.680 V,
gain at 5 MHz −0.476 to −0.325 dB over the points (its bench has no kit passives, so the
passive-skewed points repeat the plain ones).

attenuator (step errors −3 / −6 / −9 dB, insertion loss, off load):

| point | step errors (dB) | insertion loss (dB) | off load (fF) |
|---|---|---|---|
| ss, 1.62 V, −40 °C | +0.074 / +0.126 / +0.091 | −3.52 | 62.3 |
| ss, 1.98 V, −40 °C | +0.164 / +0.158 / +0.210 | −3.21 | 62.6 |
| ff, 1.62 V, 125 °C | −0.331 / −0.163 / **−0.604** | −4.26 | 55.5 |
| ff, R/C high, 1.62 V, 125 °C | −0.106 / +0.047 / −0.145 | −4.13 | 53.1 |
| ff, R/C high, 1.98 V, −40 °C | +0.304 / +0.147 / +0.345 | −2.44 | 52.4 |
| ss, R/C low, 1.62 V, 125 °C | −0.368 / −0.091 / **−0.587** | −4.79 | 69.1 |
| ss, R/C low, 1.98 V, −40 °C | −0.035 / −0.042 / −0.200 | −3.36 | 61.6 |

The −9 dB step errs by up to 0.60 dB at 1.62 V and 125 °C with low resistors: within the
row's 0.75 dB, over the plan's 0.4 dB (the switches' on-resistance at low gate drive and
high temperature against low-value sections); listed with crossings_margins.

sequencer_cosim: DONE at 2.031 µs, SIG 01111, PASS at every point.

rectifier_law (the comparator in precharge as the load; threshold against 26.1 mV):

| point | threshold (mV) | against 26.1 mV (dB) | out − thr, tone off (mV) | supply, ten high (µA) | high-pass (MHz) |
|---|---|---|---|---|---|
| ss, 1.62 V, −40 °C | 28.04 | +0.62 | −36.4 | 246.8 | 2.01 |
| ss, 1.98 V, −40 °C | 31.80 | +1.72 | −45.4 | 256.8 | 2.41 |
| ff, 1.62 V, 125 °C | 22.35 | −1.35 | −6.8 | 222.7 | 3.43 |
| ff, R/C high, 1.62 V, 125 °C | 26.55 | +0.15 | −14.1 | 213.1 | 2.16 |
| ff, R/C high, 1.98 V, −40 °C | 30.90 | +1.47 | −40.4 | 242.0 | 2.45 |
| ss, R/C low, 1.62 V, 125 °C | 22.81 | −1.17 | −7.7 | 233.8 | 3.30 |
| ss, R/C low, 1.98 V, −40 °C | 27.62 | +0.49 | −25.9 | 269.8 | 3.80 |

The threshold follows the supply (its reference is 60 % a VDD ratio): −1.35 to +1.72 dB
over the points, against ±0.34 dB over the corners. It moves the way the IF does (more
gain at high supply and cold), and the self-test runs below hold at the points of least
margin.

comparator (0.6 / 0.9 / 1.2 V common mode):

| point | offset (mV) | hysteresis (mV) | unresolved | worst CLK to out (ns) | checks that read 0 |
|---|---|---|---|---|---|
| ss, 1.62 V, −40 °C | −0.11 / 0.03 / 0.00 | −2.76 / −2.01 / −1.84 | 0 / 0 / 0 | 7.32 / 1.75 / 1.82 | ramp_ok, mrg_ok at 0.6 V |
| ss, 1.98 V, −40 °C | −0.09 / −0.02 / 0.01 | −2.84 / −1.49 / −1.50 | 0 / 0 / 0 | 7.35 / 1.13 / 1.10 | ramp_ok at 0.6 V |
| ff, 1.62 V, 125 °C | −0.08 / −0.03 / −0.04 | −2.87 / −2.59 / −2.36 | 0 / 0 / 0 | 2.55 / 1.54 / 1.44 | ramp_ok at 0.9 V |
| ff, R/C high, 1.62 V, 125 °C | −0.08 / 0.05 / −0.01 | −2.81 / −2.58 / −2.28 | 0 / 0 / 0 | 2.38 / 1.39 / 1.46 | none |
| ff, R/C high, 1.98 V, −40 °C | −0.04 / 0.02 / 0.01 | −2.76 / −1.27 / −1.38 | 0 / 0 / 0 | 3.92 / 0.86 / 0.82 | ramp_ok at 0.6 V |
| ss, R/C low, 1.62 V, 125 °C | −0.11 / −0.04 / −0.04 | −2.81 / −2.67 / −2.64 | 0 / 0 / 0 | 3.74 / 1.83 / 1.98 | none |
| ss, R/C low, 1.98 V, −40 °C | −0.08 / 0.02 / 0.00 | −2.84 / −1.69 / −1.63 | 0 / 0 / 0 | 8.29 / 1.16 / 1.07 | ramp_ok at 0.6 V |

Every evaluation resolves in time at every point (worst 8.29 ns against the 9 ns the
falling-edge read allows). The ramp check reads 0 at five points, the margin check at
one: the large negative hysteresis of docs/failures.md 31 (pending: comparator_low_cm).
At ss, 1.62 V, −40 °C the bench's t_sa1 measure finds nothing (that evaluation decided
0), so signoff sim voids the run's figures; the ones above are read from its log.

### The self-test at the crossings (bist, bist_low; whole IP, the drawn core extracted)

Run at the points where the pass margin (least IF against the threshold) and the fail
margin (most IF against it) are smallest by the block runs above; bist with the −25 dBm
tone, bist_low with −35 dBm, RF pins open, the rectifier's floating gates starting at
VSS, as in CI (signoff sim benches/crossings.toml):

| bench | point | SIG {b_off b0 b1 b2 b3} | verdict |
|---|---|---|---|
| bist | ff, 1.62 V, 125 °C | 01100 | PASS |
| bist | ss, R/C low, 1.62 V, 125 °C | 01100 | PASS |
| bist_low | ss, 1.98 V, −40 °C | 00000 | flagged |
| bist_low | ff, R/C high, 1.98 V, −40 °C | 00000 | flagged |

Run on 2026-12-25 on the tree of commit 38e0102 (the circuit that src/ holds), where the
noise design moved the gain most: up to 15.60 dB at the cold, high-supply points, against
13.97 dB before. At the two hot, low-supply points the −6 dB step reads 0 (at the corners
it reads 1): the pass margin is smaller there, and b1, which PASS needs, still reads 1.
These runs have no mismatch, and bist prints the signature, not out − thr, so they give
no margin; the datasheet's self-test section says what is left at ff, 1.62 V, 125 °C.

## Whole-IP records (make records)

Benches of CI changed by one stated substitution (the Makefile's records target writes
them to build/records/ and says so in their first line), run through signoff sim with
the drawn core extracted; SIG = {b_off, b0, b1, b2, b3}. Run on 2026-12-25 on the tree of commit 38e0102 (the circuit that src/
holds), `make records` at tt and bist_power_up at the other three corners.

| record | corner | SIG | verdict | what it shows |
|---|---|---|---|---|
| bist with the LO stopped | tt | 00000 | flagged | D2, D6: no LO, no IF, every step 0 |
| bist with IBIAS absent | tt | 00000 | flagged | D6: the bias-absent clamp |
| bist_low with the RF pins terminated in 100 Ω | tt | 00000 | flagged | D5: the other extreme of the port's load |
| bist from power-up (every node at 0 V, TEST_EN 1 µs later) | tt | 01111 | PASS, DONE at 2.89 µs | W1: the start a part can have |
| bist from power-up | ss_hot | 01111 | PASS | W1 (before the settling cycles: 11110, FAIL; docs/failures.md 21, 22) |
| bist from power-up | ss_cold | 01111 | PASS | W1 |
| bist from power-up | ff_cold | 01110 | PASS | W1 |

## The I/Q pair (signoff/bielt_iq.toml)

The pair's block benches and the iq bench, run through `signoff sim` on the circuit of
commit 8b985c0 (2026-12-25): `make iq-blocks` (the block benches at the four corners,
schematics), `make iq-crossings` (the block benches on the schematics and the iq bench
with the drawn core extracted in both channels, at the seven crossings of the single
channel, benches/crossings_iq.toml) and `make iq-duty` (the iq bench at tt with LO2 at
49.5% and 50.5% duty). The iq bench: RF 2.42 GHz at −30 dBm available from 100 Ω, LO2
4.8 GHz at 0.6 Vpp differential from 50 Ω a side, IF 20 MHz over 40-90 ns; the LO at the
gates is the fundamental of glp − gln at each channel's quad (V peak); margins are each
device's least VDS − VDSAT over the window (V). Nominal runs have no mismatch, so the two
channels read alike there: imbalance and phase error are under 0.002 dB and 0.002 degrees
at every point.

### lo_divider (lo_divider)

From power-up (every node at 0 V, VDD and IBIAS rising in 1 ns, vbd from the real
iq_bias, a 1 µA kick into ip at 3-6 ns), each output into a real lo_buffer through 10 fF
of wire, each buffer into 0.12 pF a side; figures over 200-208 ns. Divides = the output's
frequency is half LO2's; swing = the least of the four outputs' differential peaks (V);
start = the first I crossing after which every half-period is regular; duty cost = the
change of quadrature with LO2 at 49.5% / 50.5%; free-running = with LO2 absent (none: no
output over 50 mV). Run on the bench of the commit after 1f1d692 (2026-12-25; `make
iq-blocks`, and the block benches of `make iq-crossings`), the circuit of 8b985c0.

| point | divides 4.8 / 4.7 / 5.0 GHz, 4.8 at 0.3 Vpp | swing (V), 0.6 / 0.3 Vpp | start (ns), 0.6 / 0.3 Vpp | duty cost (deg), 49.5 / 50.5% | current (mA) | free-running (GHz) |
|---|---|---|---|---|---|---|
| tt | 1 1 1 1 | 0.432 / 0.360 | **104.0 / 105.3** | 0.137 / 0.144 | 1.502 | 3.47 |
| ss_hot | 1 1 1 1 | 0.323 / **0.272** | **133.2 / 136.1** | 0.058 / 0.072 | 1.137 | 2.77 |
| ss_cold (= slow_cold_lo) | 1 1 1 1 | 0.389 / 0.342 | **142.4 / 143.0** | 0.122 / 0.142 | 1.227 | 3.11 |
| ff_cold | 1 1 1 1 | 0.492 / 0.418 | **86.3 / 86.9** | 0.331 / 0.320 | 1.951 | 4.27 |
| slow_cold_hi | 1 1 1 1 | 0.510 / 0.434 | **121.1 / 121.5** | 0.115 / 0.115 | 1.559 | 3.31 |
| fast_hot_lo | 1 1 1 1 | 0.325 / **0.258** | **92.2 / 98.0** | 0.151 / 0.173 | 1.433 | none |
| ffrh_hot_lo | 1 1 1 1 | 0.313 / **0.261** | **119.7 / 123.2** | 0.025 / 0.027 | 1.084 | none |
| ffrh_cold_hi | 1 1 1 1 | 0.480 / 0.411 | **109.3 / 109.9** | 0.115 / 0.126 | 1.466 | 3.32 |
| ssrl_hot_lo | 1 1 1 1 | 0.317 / **0.253** | **103.6 / 113.6** | 0.144 / 0.158 | 1.490 | none |
| ssrl_cold_hi | 1 1 1 1 | 0.512 / 0.435 | **95.5 / 96.5** | 0.320 / 0.317 | 2.064 | 4.21 |

It divides at every point from 4.70 to 5.00 GHz and with 0.3 Vpp. It does not start
within 20 ns of power-up: 86 to 143 ns, because iq_bias brings vbd up in 76 to 125 ns
(the iq_bias bench's start_unit_half_ns, the unit current's 50% point from power-up, at
the corners; docs/failures.md 79); on the pending list (iq_start). The first form of this
bench fed vbd from an ideal 50 µA and loaded each output with 40 fF: it gave starts of
5.1 to 13.6 ns and hid both the start and the swing's fall where the unit is least (0.45
V against 0.31 V at ffrh_hot_lo). With 0.3 Vpp the swing falls under the buffers' 0.3 V
design input at the hot, low-supply points; the buffers still give the gates their LO
there (the iq bench below). The current tracks the vbd unit, 1.08 to 2.06 mA; 1.50 mA at
tt, the plan's budget. Under mismatch (`signoff sim ... lo_divider --corner tt --samples
20`, first form of the bench, 2026-12-25): 0.60 deg sigma of quadrature with the first
cut's clock pairs (W=24 L=0.15), which set it (docs/failures.md 72), and 0.25 deg with
the final W=64 L=0.3. It runs free at 2.8 to 4.3 GHz with LO2 absent at most points: the
pair's self-test needs the LO detector (review I2), which is not built.

### lo_buffer and iq_bias (lo_buffer, iq_bias)

lo_buffer: the mixer chain as conv_cell has it (schematic core) with its LO from one
buffer, driven by a 2.4 GHz sine of 0.3 V peak differential open-circuit at VDD − 0.2 V
(the divider's least) through 680 Ω a side (the divider's loads), vbd from iq_bias; the
same commit as the divider's runs above. iq_bias: the channel copies into two
tail_mirrors, the vbd unit and a 30-unit buffer load (`make iq-blocks`, circuit of
8b985c0).

| corner | LO at the gates (V) | buffer (mA) | input (fF) | gain (dB, 20 MHz) | tail / pair margin at the op (V) | copies I / Q (µA) | vbd unit (µA) | iq_bias (mA) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.510 | 1.479 | 26.8 | 13.32 | 0.407 / 0.414 | 101.1 / 101.1 | 50.5 | 0.285 |
| ss_hot | 0.410 | 1.118 | 24.3 | 13.03 | 0.231 / 0.407 | 100.0 / 100.0 | 38.3 | 0.266 |
| ss_cold | 0.521 | 1.210 | 26.4 | 15.44 | 0.268 / 0.519 | 98.4 / 98.4 | 41.8 | 0.268 |
| ff_cold | 0.581 | 1.930 | 29.3 | 13.24 | 0.593 / 0.401 | 102.6 / 102.6 | 65.9 | 0.309 |

At the crossings the buffer bench gives 0.419 V at the gates at least (ffrh_hot_lo) and
27 to 28 fF of input. The vbd unit is VDD/2 over a res_high_po (an amplifier holds it),
so the LO tails track 1/R and VDD: 38.3 to 65.9 µA over the corners. The copies match to
sigma 0.254% (20 samples at tt). From power-up the unit reaches its final value within
0.02% by 2 µs at each corner, but takes 76 to 125 ns to reach half of it (above). Its
loop is underdamped: a small-signal current into x peaks the closed loop's impedance
there at 133 kΩ at tt, 1.9 times Rv's 70 kΩ and 52.9 dB over its value at low frequency
(121 to 174 kΩ, 50.0 to 55.1 dB at the corners; the iq_bias bench's loop_peak figures),
about 30 degrees of phase margin by a two-pole estimate (docs/failures.md 80); on the
pending list (iq_bias_loop).

### lo_detect (lo_detect)

LO2 through 50 Ω a side (the iq bench's trapezoid, 50 ps edges) onto the real lo_divider
on the real iq_bias, each divider output into a real lo_buffer; `ten` from a kit buf_2,
rising at 20 ns; lo_ok into a kit buf_1. Each case a 250 ns run from the operating point
(10 ps maximum step), read over 200-250 ns; the difference is the detector's s1 − s2 (mV,
positive: LO2 present). Run on the circuit of commit 0d70261 (the lo_detect of that
commit; `signoff sim signoff/bielt_iq.toml lo_detect` at each corner, 2026-12-25, 168 to
174 s of CPU a corner). Each cell: lo_ok / difference (mV).

| case | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| LO2 absent (sources at 0 V; the divider runs free) | 0 / −15.97 | 0 / −11.33 | 0 / −18.59 | 0 / −20.04 |
| LO2 pins open | 0 / −15.96 | 0 / −11.33 | 0 / −18.57 | 0 / −20.00 |
| 0.2 Vpp at 4.70 / 4.80 / 5.00 GHz | 0 / −5.32, −5.42, −5.62 | 0 / −2.57, −2.69, −2.93 | 0 / −4.88, −5.02, −5.32 | 0 / −8.31, −8.42, −8.65 |
| 0.25 Vpp at 4.8 GHz (read as a level only) | 0 / +0.08 | 1 / +1.81 | 1 / +1.46 | 0 / −2.35 |
| 0.3 Vpp at 4.70 / 4.80 / 5.00 GHz | 1 / +6.56, +6.33, +5.86 | 1 / +7.30, +7.05, +6.53 | 1 / +8.88, +8.59, +7.98 | 1 / +4.68, +4.45, +4.00 |
| 0.6 Vpp at 4.8 GHz | 1 / +52.6 | 1 / +48.5 | 1 / +58.1 | 1 / +53.2 |
| `ten` low, 0.6 Vpp | 0 | 0 | 0 | 0 |
| trip point at 4.8 GHz (Vpp, interpolated) | 0.249 | 0.230 | 0.239 | 0.267 |
| `ten` to lo_ok high, 0.6 Vpp / 0.3 Vpp at its slowest frequency (ns) | 31.5 / 65 | 43.8 / 89 | 38.4 / 80 | 22.7 / 51 |
| current, `ten` high (µA) / low (nA) | 64.8 / 2.1 | 50.8 / 30.0 | 40.0 / 0.9 | 86.4 / 0.3 |
| capacitance a pin, `ten` high / low (fF) | 15.2 / 12.5 | 14.9 / 12.8 | 15.1 / 12.2 | 15.6 / 12.6 |

Every low case holds lo_ok at or under 8 mV for the whole run, `ten`'s edge included, and
every high case within 4 mV of VDD from 1 ns after it rises. With LO2's sources at 0 V the
free-running divider (0.10 to 0.24 V peak at its outputs) puts 0.9 to 6.7 mVpp back on
the pins, 2.5 to 12.7 mVpp with the pins open. At the six crossings of the pair's block
benches (the same bench through benches/crossings_iq.toml, 2026-12-25) every case reads
as at the corners: trip 0.222 to 0.276 Vpp, the least differences −1.8 mV at 0.2 Vpp
(ff devices, high resistors, 1.62 V, 125 °C, 4.70 GHz) and +2.9 mV at 0.3 Vpp (ss devices,
low resistors, 1.98 V, −40 °C, 5.00 GHz); with `ten` low it leaks about 1 µA at fast
devices and 125 °C. Under mismatch (8 fixed-seed samples at tt, a scratch configuration
with a samples row, outside the make targets): low in 8 of 8 with LO2 absent or the pins
open (difference −8.2 to −17.8 mV), high in 8 of 8 at 0.3 and 0.6 Vpp, but high in 3 of 8
at 0.2 Vpp: the followers' offset (~3.5 mV sigma) and the comparator's (~2 mV) against a
2.6 to 5.6 mV margin (docs/failures.md 84; pending, lo_detect_mismatch). Not run: power-up
from 0 V, `ten` toggled repeatedly, supply noise, chatter at the threshold (it has no
hysteresis), LO2 with a duty error or a common-mode component.

### The pair converting at the crossings (iq, the drawn core extracted)

| point | gain (dB) | LO at the gates (V) | supply (mA) | tail (mA a channel) | least margins (V): quad / tail cascode / tail bottom / Gm / divider clock pair / divider tail / buffer pair / buffer tail |
|---|---|---|---|---|---|
| slow_cold_lo | 15.08 | 0.543 | 11.38 | 2.551 | 0.154 / 0.062 / 0.140 / 0.230 / 0.049 / 0.157 / 0.121 / 0.252 |
| slow_cold_hi | 15.28 | 0.727 | 12.92 | 2.618 | 0.072 / 0.127 / 0.147 / 0.536 / 0.116 / 0.342 / **−0.024** / 0.476 |
| fast_hot_lo | **9.53** | 0.475 | 12.70 | 2.622 | 0.136 / 0.082 / 0.077 / 0.378 / **0.019** / 0.145 / 0.064 / 0.253 |
| ffrh_hot_lo | 11.12 | **0.393** | 11.59 | 2.625 | 0.141 / 0.102 / 0.135 / 0.211 / **0.014** / 0.198 / 0.081 / 0.312 |
| ffrh_cold_hi | 14.83 | 0.680 | 12.98 | 2.641 | **0.026** / 0.155 / 0.158 / 0.580 / 0.179 / 0.389 / **−0.033** / 0.584 |
| ssrl_hot_lo | 10.59 | 0.460 | 12.54 | 2.592 | 0.185 / 0.051 / 0.066 / 0.302 / **−0.018** / 0.088 / 0.130 / 0.160 |
| ssrl_cold_hi | 12.82 | 0.861 | 14.44 | 2.612 | 0.076 / 0.091 / 0.095 / 0.729 / 0.127 / 0.302 / **−0.027** / 0.429 |

Each channel converts with at least 9.53 dB (fast devices, low resistors, 1.62 V,
125 °C; the single channel's conv gives 9.35 dB there at a 5 MHz IF) and the LO at the
gates is at least 0.393 V against the 0.385 V of a 0.77 Vpp sine. Under the plan's 50 mV
of margin: the buffer pair (a switch, in triode at the bottom of its swing where the LO
is largest), the divider's clock pair at the hot, low-supply points and the quad where
the LO is largest; on the pending list (iq_margins).

### LO2's duty (make iq-duty, tt)

| LO2 duty | Q's lead (deg) | phase error (deg) | LO quadrature at the gates (deg) |
|---|---|---|---|
| 49.5% | 89.79 | 0.213 | 0.179 |
| 50.5% | 90.21 | 0.211 | 0.179 |

0.5% of duty costs 0.21 degrees each way, under the 1 degree of the plan (review I1):
less than the 0.9 degrees that 180° × duty gives. LO2's on-chip coupling takes off the
trapezoid's mean, which by calculation halves the duty's shift of the crossings at the
clock gates; the rest of the difference was not examined.

### The pair's self-test records (make iq-records)

The pair's bist (benches/iq_bist.sp: a −25 dBm tone at 2.42 GHz at the test input, RF pins
open, LO2 a 0.6 Vpp sine from 50 Ω a side, both rectifiers' floating gates at VSS at the
start, TEST_EN at 60 ns) at the corners that CI does not run, and benches of it changed by
one stated substitution (build/iq-records/, written by the Makefile), run through
`signoff sim` with the drawn core extracted in both channels; the tree of commit 9118598
(its circuit and benches those of 0d70261; it changed only the Makefile's way of running
them), 2026-12-25, all 13 runs at once. SIG_I and SIG_Q are each {b_off, b0, b1,
b2, b3}; IF is each channel's 20 MHz IF peak differential over the last 200 ns of the
0 dB and the −3 dB steps (meas.iq_selftest; I and Q read alike to 0.01 mV where both
convert, so one figure stands for both).

| record | corner | SIG_I SIG_Q | verdict | IF 0 dB / −3 dB (mV) | what it shows |
|---|---|---|---|---|---|
| iq_bist | tt | 01110 01110 | PASS | 63.69 / 45.31 | the screen at typical |
| iq_bist | ss_cold | 01111 01111 | PASS | 85.84 / 61.70 | the highest gain |
| iq_bist | ff_cold | 01110 01110 | PASS | 62.46 / 45.41 | |
| iq_bist with LO2 the iq bench's trapezoid | ss_hot | 01110 01110 | PASS | 56.29 / 39.35 | the sine of CI's row reads the same (56.19 / 39.28) |
| tone 10 dB lower (−35 dBm) | tt | 00000 00000 | flagged | 20.18 / 14.34 | the screen's fail side |
| tone 10 dB lower | ss_hot | 00000 00000 | flagged | 17.80 / 12.43 | |
| tone 10 dB lower | ss_cold | 00000 00000 | flagged | 27.21 / 19.54 | the least fail margin |
| tone 10 dB lower | ff_cold | 00000 00000 | flagged | 19.81 / 14.38 | |
| LO2 absent (its sources at 0 V) | ss_hot | 00000 00000 | flagged | < 0.06 | I2: no LO, no IF |
| LO2 absent | ff_cold | 00000 00000 | flagged | < 0.002 | I2 |
| IBIAS absent | tt | 00000 00000 | flagged | < 1e-9 | no bias, nothing converts |
| from power-up (every node at 0 V, TEST_EN at 1 µs) | tt | 01110 01110 | PASS, DONE at 2.886 µs | 63.69 / 45.31 | the start a part can have |
| 110 Ω across the Q channel's Gm drains | tt | 01111 00000 | flagged; I keeps its rule, Q fails it | I 66.32 / 47.18, Q 23.73 / 16.87 | a soft defect in one channel, flagged in that channel's bits |

The IF falls 9.97 to 9.99 dB with the tone's 10 dB at every corner, so the margins below
take it as linear. With LO2 absent the divider converts nothing near the tone in these two
runs (at ss_hot it does not run free; at ff_cold it runs free far from 2.42 GHz, docs/blocks.md,
lo_divider), so both the IF and lo_ok flag them; lo_detect's own bench shows lo_ok low with
LO2 absent at every corner, and the logic bench shows a part whose channels both convert
with lo_ok low flagged (its case "LO2 absent, both channels converting"). These runs do
not record lo_ok itself.
