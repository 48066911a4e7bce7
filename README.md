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

RESULTS_TABLE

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

CI_TIME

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
