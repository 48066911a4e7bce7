# Bielt

Bielt is a 2.4 GHz double-balanced active down-conversion mixer on SKY130 1.8 V
devices, for the direct-conversion Wi-Fi receiver of a networking chip. A loopback
self-test lets a production tester screen it with one CW tone and a digital pin: an
attenuator steps a 2.42 GHz tone into the RF port, a rectifier turns the 20 MHz IF
into a level, a StrongARM comparator holds it against a threshold made by a replica of
the rectifier path, and a SystemVerilog sequencer packs the verdicts into a pass/fail
signature. Every analog block is a hand-written SPICE subcircuit in `src/`, one block
a file; the sequencer is `rtl/sequencer.sv`, acting in every whole-IP run through
ngspice's d_cosim with Icarus.

The technique: split-tail degeneration (each Gm device has its own cascode tail and
Rdeg joins the two sources, so it carries no DC and costs no headroom) with a PMOS
bleed that is a fixed ratio of the tail, so the loads carry about a third of the Gm
current; LVT followers in isolated p-wells; and a self-test threshold referred to the
tone through a replica of the rectifier path, so that gain, detector law and
temperature act alike on signal and threshold.

## Block diagram

```
 TSTP/TSTN ─► attenuator: 3 dB (a0), 6 dB (a1) pi sections ─► isolation nfet ─► 3.2 pF MIM ─┐
                                                                                           ▼
 RFP/RFN ────────────────────────────────────► gilbert_cell: 2 × 50 Ω to VRF, LO couplers,
                                                RL loads, PMOS bleed, IF filter
                                                └ gilbert_core: Gm pair, split tails + Rdeg, LVT quad
 LOP/LON ─► (MIM, 5 kΩ from VLO) ────────────────┘            │ IF nodes
 IBIAS ─► tail_mirror: cascode tails SP/SN, VRF, VLO, VBP, VBN  ▼
                                                if_buffer: LVT followers ─► IFP/IFN (2 pF, 10 kΩ)
                                                               │ (MIM-coupled)
                                 rectifier: gain stage, full-wave detector, 2 × RC ─► out ─┐
                                 replica on a DC divider ─────────────────────────► thr ─┴─► comparator
 CLK, TEST_EN, RST_N ─► sequencer (RTL, d_cosim) ◄──────── verdict (StrongARM, cleared latch) ─┘
                          ├─► a0, a1, tone, ten (kit buffers) ─► attenuator, rectifier, comparator
                          └─► PASS, DONE, SIG[4:0] = {b_off, b0, b1, b2, b3}
```

## Results

Every figure is from the schematic (no block is drawn yet), simulated in ngspice with
every analog block as transistors and, in the whole-IP benches, the sequencer's RTL
acting through d_cosim. Run: `.ci/run` on a clean clone of commit 63d06ce
(2026-12-24), which ran `signoff run signoff/bielt.toml` (its figures equal those of
the run on 8aab0f0, whose circuit and benches it shares); the worst of the corners
the row names (tt, ss_hot, ss_cold, ff_cold), or of its 20 fixed-seed mismatch samples.

| row | figure | limit | worst | at | least .. greatest | status |
|---|---|---|---|---|---|---|
| function_typical | conv.gain_db | ≥ 8 dB | 12.50 dB | tt | — | met |
| conversion_gain | conv.gain_db | ≥ 8 dB | 11.50 dB | ss_hot | 11.50 .. 13.76 | met on the schematic; the drawn, extracted core is pending (gilbert_core_layout) |
| iip3 | iip3.iip3_dbm | ≥ −8 dBm | −1.62 dBm | ss_hot | −1.62 .. −0.82 | met |
| iip2 | iip2.iip2_dbm | ≥ +20 dBm | +43.3 dBm | tt, sample 13 | 43.3 .. 92.3 | met |
| supply_current | conv.idd_ma | ≤ 7 mA | 3.95 mA | tt | — | met |
| attenuator_steps | atten.step_error_db | ≤ 0.75 dB | 0.209 dB | ss_cold | 0.126 .. 0.209 | met |
| signature_pass | bist.pass | 1 | 1 (SIG 01110; 01111 at ss_cold) | every corner | — | met |
| signature_fail_low | bist_low.flagged | 1 | 1 (SIG 00000) | every corner | — | met |
| model_gain | model.gain_error_db | ≤ 1 dB | — | — | — | pending: the model is not built |
| logic_bench | logic.failures | 0 | 0 (41 checks) | — | — | met (RTL in Icarus) |
| logic_reset | logic.unknown_outputs | 0 | 0 | — | — | met (RTL in Icarus) |
| logic_setup_slack, logic_hold_slack, logic_routed | flow.* | ≥ 0 ns, ≥ 0 ns, 0 | — | — | — | pending: the flow is not built |
| noise_figure (stretch) | noise.nf_dsb_db | ≤ 14 dB | 16.69 dB | tt | — | missed (stretch: gates nothing; an estimate from .noise with the quad frozen); on the pending list |
| selftest_threshold_mismatch (the project's own row) | thr_mm.thr_err_abs_db | ≤ 1 dB | 0.745 dB | tt, sample 14 | 0.048 .. 0.745 | met |

The verdict of that run: SIGNOFF OPEN (everything that failed is on the pending list).
Open beyond the rows: the self-test from a cold power-up fails at ss_hot
(docs/failures.md 21, pending row selftest_power_up); the CI benches start the IP
biased.
The block benches outside the rows are recorded in docs/blocks.md, the self-test's
margins by corner in docs/selftest.md, each design failure in docs/failures.md, and the
design review's findings with their tests in docs/review.md.

## Commands

The main job, the conversion at the typical corner (prints conversion gain and supply
current; sets up its own Python environment in build/ on a fresh machine):

    make conv

The tests (the measurements' known-answer tests, pytest):

    make test

Other verbs: `make logic` (the sequencer's self-checking bench in Icarus), `make blocks`
and `make corners` (the block benches outside the rows, recorded in docs/blocks.md),
`make signoff` (the whole sign-off), `make clean`. `.ci/run` is CI: it installs what it
uses, builds from source, runs `make test`, runs `signoff run` on each configuration in
signoff/ and prints signoff/pending.

## Sign-off

The project needs the machine's sign-off command, `signoff` (`signoff help`); it judges
the rows of signoff/bielt.toml (which includes the locked limits, signoff/bielt.limits.toml)
on ngspice runs of the transistors. Its last line is the verdict, and only SIGNOFF PASS
is signed off; SIGNOFF OPEN means that everything that failed is on the pending list,
signoff/pending, which CI prints.

`.ci/run` took 14 min 49 s on this machine (8 cores) on a clean clone with an empty
HOME, for commit 63d06ce (15 min 5 s for 8aab0f0): set-up, the tests, and the whole `signoff run` (every bench at
its corners and samples, one ngspice thread a run, and the two planted faults).

## Where things are

- `src/`: the blocks (gilbert_core, gilbert_cell, tail_mirror, if_buffer, attenuator,
  rectifier, comparator, sequencer_cosim, bielt), hand-written.
- `rtl/`: the sequencer, its self-checking bench and the bench's runner.
- `benches/`: the decks of the rows (conv, iip3, iip2, atten, bist, bist_low, noise,
  thr_mm), their common pin drive (benches/common), and the block benches
  (benches/blocks).
- `meas/`: the measurements (post steps of the benches); `tests/`: their tests and the
  planted faults (tests/faults).
- `docs/`: review table (review.md), design failures (failures.md), block bench records
  (blocks.md), the self-test budget (selftest.md); `doc/design_review.rst`: the cases of
  the second review of the plan.
- `model/`: the behavioural model's description (not built yet).
- `tools/spicerun`: runs one deck by hand at one corner, outside signoff.
