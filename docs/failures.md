# Design failures met

Each entry: what failed, its cause, its fix. Figures name the run that showed them;
all are from the schematic (no block is drawn yet).

## Mixer core, tail mirror, IF buffer

1. **Tail cascode out of saturation at ss_cold.** The cascode of each split tail had a
   VDS − VDSAT margin under 50 mV in the first cut (conv_cell block bench, ss_cold).
   Cause: drain-induced barrier lowering of the short cascode device lowered its
   output resistance and its VDSAT estimate moved with VDS. Fix: cascode L = 0.25 µm;
   the margin is now 0.052 V at ss_cold (conv_cell, ss_cold).
2. **VRF's PMOS starved at ss_hot.** The PMOS that sets VRF from the Gm and tail
   replica ran out of VSD at ss_hot with its first degeneration resistor. Cause: the
   res_high_po drop grows with temperature. Fix: the degeneration was cut; VRF is
   1.19–1.20 V at the ss corners (above the 1.0–1.15 V budget, with the tails'
   margin kept).
3. **First conversion gain 11.5 dB at tt.** Cause: RL 1.0 kΩ with k_sw lower than the
   plan's 0.85. Fix: RL 1.1 kΩ; 12.52 dB at tt (conv_cell, tt).
4. **Follower loss 0.7 dB.** Cause: the LVT follower's gm too low into 2 pF and
   10 kΩ. Fix: W = 100 µm, L = 0.25 µm.
5. **Numerical noise from the deep n-well diode.** The pw2dn diode of the followers'
   isolated p-well gave step-size noise in the transient. It is left out of the
   netlist; its capacitance (about 85 fF per output) is named here as an open
   estimate, to be taken back with the drawn layout.
6. **Wrong mirror currents after alterparam.** Altering device sizes with alterparam
   and reset in one run gave mirror currents that did not match a fresh run. Fix: the
   sizing sweeps were made as separate runs; no project bench alters a size.
7. **Bench RF coupling capacitors took 5 µs to charge.** The 100 pF RF couplers of the
   bench, charged from 0 V through the termination, held VRF low for microseconds in a
   uic start. First fix: precharge them with `.ic`; now the steady-state benches (conv,
   iip3, iip2, atten, noise) start from the operating point, and only bist and
   bist_low start the IP from 0 V.

## Whole-IP benches

8. **conv took 2 min 46 s at tt** (0.6 µs from 0 V, whole IP with the sequencer by
   d_cosim). Cause: 0.35 µs of the run was start-up and settling. Fix: the transient
   starts from the operating point and runs 0.3 µs (77 s, tools/spicerun conv at tt);
   iip3/iip2 run on the analog path alone (bielt_analog, the sequencer's outputs from
   kit buffers held low) for 2 × 0.35 µs (137 s the pair at tt).
9. **Spectral lines from the LO in the DFT.** The coherent DFT on a resample of the
   transient at its own mean density aliased LO harmonics into the IF bins. Fix: the
   resample is at least twice the record's densest point spacing
   (meas/spectrum.py; test_spectrum has the aliasing case).

## Self-test

10. **Icarus reads `$isunknown` of a concatenation wrongly** in the sequencer's reset
    test (it reported no unknown output while one was X). Fix: the test reduces with
    `^{...} === 1'bx` instead.
11. **The noise bench read one state twice.** After `reset`, `setplot noise2` selected
    the first run's integrated-noise plot again (ngspice numbers plots on, noise4,
    noise6, ...), so the second frozen state was a copy of the first. Found with a
    small deck that lists the plots. Fix: no setplot; after each .noise the current
    plot is its own integrated noise, which wrdata writes.
12. **Noise figure 31 dB from a baseband .noise.** The first noise bench integrated the
    frozen circuit over 1–10 MHz: the RF source was blocked by the bench's 100 pF
    couplers (corner 16 MHz) and the Gm and tail devices' flicker noise passed straight
    to the IF, which the running mixer commutates away. Fix: the RF-side contributors
    are read in the RF band that converts to 1–10 MHz (2.401–2.410 GHz), and the IF
    buffer's, after the IF filter, in the IF band, bridged through the loads' noise
    (meas/noise.py). 16.0 dB at tt (signoff sim noise), against the stretch row's 14.
13. **The sequencer's image cannot run twice in one deck.** conv ran `op` (for the
    margins) and then `tran`; d_cosim's Icarus image had already run in the op and
    printed "This VVP simulation has already run and can not be reused", which voids
    the run under signoff. Fix: conv takes its margins from saved device VDS and VDSAT
    in the transient; noise, iip3, iip2 and atten, which run several analyses, use the
    analog path alone (bielt_analog) with the sequencer's outputs from kit buffers.

## Self-test

14. **Threshold 3.7 dB too high.** The first rectifier flipped at 40 mV at the IF; the
    whole-IP atten run at tt gives 65.5 mV at the 0 dB step, so 5 dB of tone below the
    −3 dB step is 26.1 mV. Fix: Rr from 162 Ω to 106 Ω (Vref 13.7 mV).
15. **Threshold mismatch out of budget.** With the threshold at 26.1 mV the law's slope
    near it halves (6.3 to 3.5 mV per dB), and thr_mm over 20 seeds at tt gave a worst
    −1.59 dB (σ 0.73 dB, four seeds out of ±1 dB). Cause: the replica's input pair, the
    followers, the tails and the comparator's offset. First attempt, the pair,
    followers, tails and loads 4× at the same current and MIM: worse (predicted
    1.12 dB), since the gate capacitance ate the input division and the gain. Second:
    twice the current into half the load (78 µA, 8.25 kΩ), pair 256/1, followers 64/1,
    tails 72/16, 8.2 pF input MIMs: worst −1.02 dB. Third: the amplitude read at the
    pins (the new inputs take 0.11 dB from a 100 Ω source) and Rr retuned: worst
    −0.89 dB, σ 0.52 dB, all 20 seeds within ±1 dB. What limits now is the comparator's
    offset (σ 1.60 mV, 0.42 dB of the 0.52).
16. **A dead IP read PASS.** bist with IBIAS absent (make records, tt) gave SIG 01111
    and PASS: with no bias the unbiased detectors hold the peak of the tone's
    feedthrough, out sits a little above thr in the tone steps and equal to it in the
    tone-off step, where the comparator reads 0. Fix: a bias-absent clamp in the
    rectifier (an inverter on vbn pulls out to VSS when the bias is missing).
17. **Concurrent `signoff sim` of one bench.** Two `signoff sim` calls of the same bench
    at two corners share build/signoff/bielt.sim.BENCH: the second stops with
    "another run is using ...". Fix: one call for all corners, or `--out` per call.
18. **The threshold's mismatch figure was numerical.** thr_mm at the default reltol
    (1e-3) gave flip points that moved by up to 0.9 dB of tone when only the tolerance
    changed (seed 13: −0.89 dB at 1e-3, +0.05 dB at 1e-4, +0.05 dB at 1e-5; seed 2:
    +0.77 and +0.26 dB): 1e-3 of a 0.95 V node is 1 mV, a third of a dB of tone at the
    threshold, and the comparator's decision is a race of a few hundred picoseconds
    (the comparator bench found the same: an offset of 5.6, 8.0 and 3.8 mV at 100, 50 and
    20 ps steps by default, 4.10, 4.17 and 4.14 mV at reltol 1e-4). Fix: thr_mm runs at
    reltol 1e-4, where 1e-4 and 1e-5 agree.
19. **signature_pass failed at ss_hot in CI** (SIG 00110: the 0 dB step read 0). The
    bist benches started every node at 0 V with TEST_EN 100 ns later; VBN, which feeds
    the rectifier's large matched tails (2 × 72/16 and more, some 13 pF of gate), took
    0.7 µs to settle at ss_hot from its 25 µA, and the 0 dB step was read while out and
    thr still moved (a run with the nodes recorded, tools/spicerun at ss_hot). Fix: the
    bist benches start from the operating point, the IP biased and the test off, as a
    tester finds it, with TEST_EN at 60 ns; the start-up from 0 V is a record (make
    records: bist from power-up, TEST_EN 1 µs after it).
20. **Threshold mismatch still out of budget in CI** (selftest_threshold_mismatch:
    1.15 dB on sample 14 at reltol 1e-3, 1.22 dB at 1e-4). Fourth attempt, in the
    comparator: input pair 288 µm² each (W=144 L=2, was 72 µm²), cross-coupled NMOS
    W=16 L=0.6 (was 4/0.3), PMOS W=16 L=0.3: worst 0.745 dB, σ 0.36 dB over the 20
    samples (signoff sim thr_mm). Its cost, from the comparator bench at tt: a
    systematic offset of −1.86 / −0.24 / −0.84 mV at 0.6 / 0.9 / 1.2 V common mode (was
    about 0), hysteresis −2.4 to −2.9 mV (was −0.5 to −0.65), a common-mode kickback of
    91 / 211 / 358 mV peak on the 30 kΩ sources (was 45 / 93 / 146) and 65–148 µA at
    50 MHz (was 29–57). The bench's own checks ramp_ok and mrg_ok read 0 at some common
    modes and one timing measure fails at 1.2 V: listed in docs/blocks.md. At the
    other corners (the same bench): at ss_cold and 0.6 V, 11 evaluations did not
    resolve and CLK to out is 6.6 ns against the 10 ns to the sampling edge; not fixed.
21. **Self-test from power-up fails at ss_hot** (make records: bist from power-up, every
    node at 0 V, IBIAS ramping from 0 and TEST_EN 1 µs later): SIG 11110, the tone-off
    step read 1. From the biased operating point (the CI benches) the same corner reads
    01110 and PASS, and at tt the power-up record passes. Cause (a run with the
    rectifier's nodes recorded, tools/spicerun at ss_hot): while `ten` is low the
    signal path's gates float behind their 8.2 pF couplers and sit at the IF pins' DC
    (0.44 V at ss_hot), not at VB; when `ten` rises the divider must bring VB and both
    gates to about 1.2 V through some 8 kΩ into 16 pF (τ about 140 ns; still rising
    400 ns later), and the replica, whose gates are fed directly, settles first, so out
    and thr differ by 35–90 mV through the whole tone-off step. The operating point of
    the CI benches hides it (the floating gates there start near VB). The larger
    comparator's kickback (about 300 mV common mode on out) is seen on the same run.
    Not fixed yet; the fixes to weigh: a settle phase in the sequencer between `ten`
    and the tone-off step (longer than 3τ at ss_hot), or a lower-impedance divider while
    it starts. Open, on the pending list (selftest_power_up).
