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
Rdeg joins the two sources, so it carries no DC and costs no headroom), bypassed at the
RF by a MIM between the sources so that the tails' noise closes through it; a PMOS
bleed that is a fixed ratio of the tail, so the loads carry 40% of the Gm current; LVT
followers in isolated p-wells; and a self-test threshold referred to the tone through a
replica of the rectifier path, so that gain, detector law and temperature act alike on
signal and threshold.

## Block diagram

```
 TSTP/TSTN ─► attenuator: 3 dB (a0), 6 dB (a1) pi sections ─► isolation nfet ─► 3.2 pF MIM ─┐
                                                                                           ▼
 RFP/RFN ─► rf_port: 2 × 50 Ω to VRF ────────► gilbert_cell: LO couplers,
                                                Rdeg bypass MIM, RL loads, PMOS bleed, IF filter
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

Figures from ngspice runs of the transistors: every analog block as a hand-written
schematic, except the Gilbert core, which is drawn (layout/gilbert_core.tcl) and
simulated as its extraction (Magic, capacitance only, each device's fingers joined); in
the whole-IP benches the sequencer's RTL acts through d_cosim. Run: `.ci/run` on a clean
clone of commit 8b985c0 (2026-12-25) with an empty HOME and ../shared beside it, which
ran `signoff run` on signoff/bielt.toml, signoff/bielt_iq.toml and
signoff/gilbert_core.toml; the worst of the corners the row names (tt, ss_hot, ss_cold,
ff_cold), or of its 20 fixed-seed mismatch samples. The RF termination moved out of
gilbert_cell into rf_port in that commit: every row without mismatch reads as in the CI
runs of bd3a8d4, ac093b8 and 5856e86 to the last digit printed; the rows of mismatch
samples read other draws, since the kit draws in the netlist's device order (iip2 +46.19
dBm at sample 4, against +45.41 at sample 13; model_iip2_error 0.06 to 0.09 dB, against
0.09 to 0.12; selftest_threshold_mismatch unchanged).
signoff's tables call the rows of kind models "schematic"; their decks took the extracted
core (its netlist in place of the schematic's), as its notes say.

| row | figure | limit | worst | at | least .. greatest | source |
|---|---|---|---|---|---|---|
| function_typical | conv.gain_db | ≥ 8 dB | 13.08 dB | tt | — | met; extracted core |
| conversion_gain | conv.gain_db | ≥ 8 dB | 12.82 dB | ss_hot | 12.82 .. 15.38 | met; extracted core |
| core_conversion_gain (gilbert_core) | core.gain_db | ≥ 8 dB | 12.82 dB | ss_hot | 12.82 .. 15.38 | met; extracted core, mixer path alone |
| gilbert_core DRC, LVS, pex | KLayout and Magic DRC, netgen LVS | 0 errors, match | 0, 0; match | — | — | met (1894 µm²) |
| iip3 | iip3.iip3_dbm | ≥ −8 dBm | −3.73 dBm | ss_cold | −3.73 .. −2.91 | met; extracted core |
| iip2 | iip2.iip2_dbm | ≥ +20 dBm | +46.19 dBm | tt, sample 4 of 20 | 46.19 .. 74.44 | met; extracted core (draws moved with rf_port, below) |
| supply_current | conv.idd_ma | ≤ 7 mA | 3.97 mA | tt | — | met |
| attenuator_steps | atten.step_error_db | ≤ 0.75 dB | 0.249 dB | ss_cold | 0.151 .. 0.249 | met; extracted core |
| signature_pass | bist.pass | 1 | 1 (SIG 01111; 01110 at ff_cold) | every corner | — | met, from the worse start (floating gates at VSS) |
| signature_fail_low | bist_low.flagged | 1 | 1 (SIG 00000) | every corner | — | met, from the worse start |
| model_gain | model.gain_error_db | ≤ 1 dB | 0.32 dB | ss_hot | 0.18 .. 0.32 | met; the model against the extracted core's mixer path |
| logic_bench | logic.failures | 0 | 0 (4 runs of 55 checks: RTL and synthesised netlist, RST_N low and high at power-up) | — | — | met (Icarus) |
| logic_reset | logic.unknown_outputs | 0 | 0 | — | — | met (Icarus, RTL and netlist) |
| logic_setup_slack | flow.setup_slack_ns | ≥ 0 ns | +0.662 ns | ss −40 °C 1.60 V (of ss −40 °C and ss 100 °C) | — | met (ORFS, routed, 5% derate) |
| logic_hold_slack | flow.hold_slack_ns | ≥ 0 ns | +0.152 ns | ff −40 °C 1.95 V | — | met (ORFS, routed, 5% derate) |
| logic_routed | flow.violations | 0 | 0 | — | — | met (ORFS) |
| noise_figure (stretch) | noise.nf_dsb_db | ≤ 14 dB | 13.44 dB | tt | 13.41 .. 13.55 at 1, 2, 5, 10 MHz | met (an estimate from .noise with the quad frozen); extracted core |
| selftest_threshold_mismatch (project) | thr_mm.thr_err_abs_db | ≤ 1 dB | 0.768 dB | tt, worst of 20 samples | 0.024 .. 0.768 | met |
| crossing_gain_fast_hot (project) | conv.gain_db | ≥ 8 dB | 9.35 dB | ff, 1.62 V, 125 °C | — | met; extracted core |
| crossing_tail_margin_fast_hot (project) | conv.mt_tail_bot | ≥ 0.05 V | 0.074 V | ff, 1.62 V, 125 °C | — | met |
| model_iip3_error (project) | model.iip3_error_db | ≤ 1 dB | 0.22 dB | tt | 0.01 .. 0.22 | met; the model's two-tone IIP3 against the extracted core's mixer path |
| model_iip2_error (project) | model.iip2_error_db | ≤ 1 dB | 0.09 dB | ss_hot | 0.06 .. 0.09 | met; against the worst of six mismatch samples of the mixer path at the corner |

Planted faults, each caught in that run: the lon coupler tied to the lop pin (fails
function_typical), a1 of the model taken at 2π × 2.405 GHz (fails model_gain), the pass
rule reading b0 (fails logic_bench), and a missing via on a quad device's drain in the
layout (fails lvs). The verdicts: SIGNOFF PASS for bielt (19 of 19 spec items) and for
gilbert_core; the lock check passed.

Beyond the rows (the datasheet, doc/datasheet.md, has each with its run): the design that
took the noise figure from 16.03 to 13.44 dB (a MIM bypassing Rdeg at the RF, the bleed at
15 × its replica, RL ~0.8 kΩ) spreads the gain 2.3 dB over typical at ss_cold; the
self-test passes from power-up at every corner (make records); the blocks' benches at the
corners and at the crossings are in docs/blocks.md, the self-test's margins in
docs/selftest.md, each design failure in docs/failures.md, the design review's findings
with their tests in doc/design_review.rst. The defect campaign (make faults, on the final
circuit): the signature flags 43.9% of 221 spot defects against the 80% aim (59.4% of 197
before the noise design), the tester's DC at the pins and IDD 65.2%, either 76.5%, and 8
faults escape (PASS and under 8 dB at ss_hot). Open beyond the rows (signoff/pending): the
defect campaign's aim, the comparator's ramp and margin checks at ss_cold and 0.6 V, the
stacked devices under the 50 mV budget at the crossings, the self-test under mismatch at
the crossing of least gain (a good part can read FAIL there; the datasheet's self-test
section), and for the I/Q pair its image rejection, its margins, its start from
power-up, iq_bias's loop, lo_detect under mismatch and its self-test's cost in CI; and
CI's time against the 30 minutes.

## The I/Q pair (bielt_iq)

A second top level, `src/bielt_iq.sp`: two of the single channel's mixer chains on one
RF port (rf_port), their LO in quadrature from a CML divide-by-2 of a 4.8 GHz input
(lo_divider, one lo_buffer a phase), one IBIAS pin copied to both channels and the LO
tails by iq_bias; and the loopback self-test over both channels and the divided LO: the
attenuator, a rectifier and comparator on each channel's IF pins, an LO2 amplitude
detector (lo_detect) and the sequencer's pair form (`sequencer_iq`).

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

Pins: RFP/RFN, LO2P/LO2N (4.8 GHz, 0.6 Vpp differential from 50 Ω a side),
IFIP/IFIN and IFQP/IFQN (each as IFP/IFN), IBIAS, TSTP/TSTN, CLK, TEST_EN, RST_N, PASS,
DONE, SIG[9:0], VDD, VSS. PASS needs both channels' rules and lo_ok, which is low when
LO2 is absent or under 0.2 Vpp (a divider with no input can run free and give the test
tone its IF). The datasheet's section on the pair has its diagram, pins, blocks, results
by corner, and the self-test's procedure, signature table and margins by corner for each
channel. Its rows are the project's own, in signoff/bielt_iq.toml; the iq bench (RF
2.42 GHz at −30 dBm, LO2 a 4.8 GHz trapezoid, a 20 MHz IF over one 50 ns window, both
cores extracted) judges the converting rows, the pair's bist (a −25 dBm tone, LO2 a
sine) the self-test's, and the pair's sequencer bench and flow the logic rows (CI of 0a1bd33; the verdict SIGNOFF
OPEN, the one miss on the pending list):

| row | figure | limit | worst | at | least .. greatest | source |
|---|---|---|---|---|---|---|
| iq_gain | iq.gain_db | ≥ 8 dB | 12.34 dB | ss_hot | 12.34 .. 15.08 | met; the lesser channel, both cores extracted |
| iq_gain_imbalance | iq.gain_imbalance_db | ≤ 0.2 dB | 0.0008 dB | ff_cold | — | met (the corners have no mismatch; up to 0.65 dB over the 20 samples at tt) |
| iq_phase_error | iq.phase_error_deg | ≤ 2° | 0.001° | tt | — | met (up to 5.31° over the 20 samples at tt) |
| iq_image_rejection | iq.image_rejection_db | ≥ 30 dB | 24.50 dB | tt, sample 2 of 20 | 24.50 .. 55.21 | **not met** (3 of 20 under 30 dB); pending |
| iq_supply_current | iq.idd_ma | ≤ 15 mA | 12.74 mA | tt | — | met |
| iq_signature_pass | iq_bist.pass | 1 | 1 (SIG 01110 01110) | ss_hot | — | met, from the worse start; the other corners are make iq-records (PASS) |
| iq_logic_bench | logic.failures | 0 | 0 (4 runs of 110 checks: RTL and netlist, RST_N low and high) | — | — | met (Icarus) |
| iq_logic_reset | logic.unknown_outputs | 0 | 0 | — | — | met (Icarus, RTL and netlist) |
| iq_logic_setup_slack | flow.setup_slack_ns | ≥ 0 ns | +0.656 ns | ss −40 °C 1.60 V | — | met (ORFS, routed, 5% derate) |
| iq_logic_hold_slack | flow.hold_slack_ns | ≥ 0 ns | +0.091 ns | ss −40 °C 1.60 V | — | met (ORFS, routed, 5% derate) |
| iq_logic_routed | flow.violations | 0 | 0 | — | — | met (ORFS) |

Planted faults: the Q buffer's outputs crossed (the pair takes the image band), caught by
iq_phase_error at every corner (it reads a phase error of 180° there); and the pass rule
that ignores lo_ok, caught by iq_logic_bench. Outside CI (docs/blocks.md): at the seven
crossings each channel converts with at least 9.53 dB and the LO at the quad gates is at
least 0.393 V (make iq-crossings); 0.5% of LO2's duty costs 0.21 degrees each way (make
iq-duty); the divider divides from 4.70 to 5.00 GHz and with 0.3 Vpp at every corner and
crossing (make iq-blocks, make iq-crossings, the divider on the real bias and buffers);
lo_detect trips at 0.230 to 0.267 Vpp at the corners (make iq-blocks); the pair's
self-test passes at the other corners and from power-up, and is flagged with the tone
10 dB lower at every corner, with LO2 absent, with IBIAS absent, and, in the Q channel's
bits only, with a 110 Ω bridge across that channel's Gm drains (make iq-records). Not
yet: a drawn divider, a model of the pair, the pair's self-test at the crossings and
under mismatch; the image rejection misses at its worst mismatch sample, set by the
channels' tail_mirrors (docs/failures.md 78); the LO starts 86 to 143 ns after power-up,
not within 20 ns, since iq_bias comes up slowly, and iq_bias's loop is underdamped
(docs/failures.md 79, 80); lo_detect's 0.2 Vpp bound does not hold under mismatch (3 of 8
samples at tt; docs/failures.md 84); all on signoff/pending.

## Commands

The main job, the conversion at the typical corner (prints conversion gain and supply
current; sets up its own Python environment in build/ and draws the core on a fresh
machine):

    make conv

The tests (the measurements' known-answer tests, pytest):

    make test

Other verbs:
- `make logic`: the sequencer's self-checking bench and reset test in Icarus, on the RTL
  and on the netlist that Yosys synthesises from it onto the kit's cells, in both forms
  (`sequencer` for bielt, `sequencer_iq` for the pair).
- `make layout`: draws the Gilbert core in Magic into build/layout/ and extracts it for
  the rows (capacitance only, each device's fingers joined).
- `make model`: compiles the behavioural model (OpenVAF); `make model-sweep`: the model's
  two-tone over input power at tt, marking the points past its fit (outside CI); `make
  two-tone`: the transistors' mixer path and the model side by side under two tones over
  input power at tt (outside CI, the datasheet's two-tone plot).
- `make blocks` and `make corners` (the block benches, through `signoff sim`), `make
  crossings` (the blocks' shortest benches and conv at the crossings; every point runs,
  and the failed runs are listed at the end), `make records` (the review's whole-IP runs:
  no LO, no IBIAS, RF pins terminated, power-up).
- `make faults`: the spot-defect campaign on the Gilbert core (outside CI, hours).
- `make iq` (the I/Q pair converting at CORNER), `make iq-blocks` (the pair's block
  benches at the four corners), `make iq-duty` (LO2 at 49.5% and 50.5% duty), `make
  iq-crossings` (the pair at the crossings) and `make iq-records` (the pair's self-test at
  the other corners, with the tone 10 dB lower, LO2 absent, IBIAS absent, from power-up
  and with a bridge in one channel; 13 runs at once, about 40 minutes on 8 cores), all
  outside CI.
- `make plots`: the datasheet's plots from the run records.
- `make signoff` (the whole sign-off), `make clean`.

`sh flow/run.sh` (or `sh flow/run.sh iq`, the pair's form) runs the sequencer through the
kit's stock OpenROAD flow (the flow bench). `.ci/run` is CI: it installs what it uses, builds from source, runs `make test`,
runs `signoff run` on each configuration in signoff/ and prints signoff/pending.

## Sign-off

The project needs the machine's sign-off command, `signoff` (`signoff help`); it judges
the rows of signoff/bielt.toml (which includes the locked limits, signoff/bielt.limits.toml)
on ngspice runs of the transistors, the model and the sequencer's flow, the drawn core in
signoff/gilbert_core.toml, and the I/Q pair's own rows in signoff/bielt_iq.toml. Its last line is the verdict, and only SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is on the pending list,
signoff/pending, which CI prints.

The project also needs the tools that its benches and the sign-off call: ngspice, Icarus,
Yosys, OpenVAF, OpenROAD with the ORFS flow ($FLOW_HOME), Magic, netgen and KLayout,
which `.ci/run` checks for.

`.ci/run` runs the three configurations at once, the cores shared out (bielt_iq 3 of 8,
gilbert_core 1, bielt the rest), and prints each one's wall and CPU time. On a clean
clone of commit f73e7ca with an empty HOME (2026-12-25) it was green and took 43 min 21 s
of wall time and 215.3 core-minutes of CPU on this machine's 8 cores (CPU as bash's
`times` counts it for everything that CI ran and waited for): bielt 2449 s and 155.3
core-minutes (SIGNOFF PASS), bielt_iq 2479 s and 56.7 core-minutes (SIGNOFF OPEN: its
image-rejection row, on the pending list), gilbert_core 53 s and 0.6 (SIGNOFF PASS); the
CI of 0a1bd33 before it took 47 min 14 s and 208.1 core-minutes, every figure the same.
Over the 30 minutes that CI aims at, and just within the 220 core-minutes. The machine
was shared: `top` showed 15 to 46% of its CPU stolen by its host during both runs, and
bielt, whose benches did not change, took 155.3 core-minutes against 113.5 in the CI of
95aae73 with the machine to itself. signoff starts each configuration's runs in the order
of its rows, so the pair's bist and bielt's bists began 8 to 20 minutes in. The
self-test's rows cost about 21 core-minutes in the CI of f73e7ca against their 20: the
pair's bist about 19 (sampled with ps: 18.2 core-minutes 24 minutes into its 26-minute
run; its log's ngspice analysis time, 1543 s, follows the wall clock here), the flow 2.08
(its tools' CPU, printed by flow/run.sh), the logic bench 0.02. Both on the pending list.
Every figure of bielt and gilbert_core equals that of the CI of 95aae73, but for the
sequencer's slack (the RTL now holds both forms): setup +0.662 ns, hold +0.152 ns. The
defect campaign (`make faults`), the crossings and the records are longer sweeps, run
outside CI; their results are in the datasheet and docs/blocks.md.

## Where things are

- `src/`: the blocks, one subcircuit a file (gilbert_core, gilbert_cell, rf_port,
  tail_mirror, if_buffer, attenuator, rectifier_path, rectifier, comparator,
  sequencer_cosim, bielt_analog, bielt; and for the I/Q pair iq_bias, lo_divider,
  lo_buffer, bielt_iq_analog, bielt_iq), hand-written.
- `layout/`: the Gilbert core's Magic script (kit generators), its extraction script and
  the finger-joining step (merge_fingers.py), and the script that draws its PNG.
- `rtl/`: the sequencer, its self-checking bench and the bench's runner (RTL and
  synthesised netlist).
- `flow/`: the sequencer's run through the kit's stock OpenROAD flow (config, SDC, the
  per-corner timing and the figures' reader).
- `model/`: the Verilog-A model (bielt_mixer.va) and its bench (fit from block runs).
- `benches/`: the decks of the rows (conv, iip3, iip2, atten, bist, bist_low, noise,
  thr_mm, core, and the pair's iq), their common pin drive (benches/common), the block
  benches (benches/blocks) and the crossings' configurations (benches/crossings.toml,
  benches/crossings_iq.toml).
- `meas/`: the measurements (post steps of the benches); `tools/faults.py`: the defect
  campaign; `tests/`: their tests, test inputs (tests/cases) and the planted faults
  (tests/faults).
- `signoff/`: the configurations (bielt, bielt_iq, gilbert_core), the project's copies of
  the locked limits, and the pending list.
- `doc/`: the datasheet and its plots (made by doc/plots.py, `make plots`), the review
  table (design_review.rst); `docs/`: design failures (failures.md), block bench records
  (blocks.md), the self-test budget (selftest.md).
