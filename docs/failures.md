# Design failures met

Each entry: what failed, its cause, its fix. Figures name the run that showed them;
entries 1-21 are from the schematic (nothing was drawn yet); later ones say which.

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

## Self-test from any start, crossings, drawn core

22. **The self-test from a rail** (W1; fixes 21). The rows' bist benches, started with the
    rectifier's floating gates at VSS (signal path and replica), read SIG 11110 and FAIL
    at ss_hot with the old sequence; from VDD they passed (signoff sim of a copy of bist
    with `.ic` on the four gates, ss_hot, the old sequencer). Cause: from VSS the gates
    pull VB down through the bias resistors and the whole divider recharges 16 pF; the
    gain stage's tail leaves saturation and out sits 70-150 mV above thr for about
    500 ns. A run with the tone-off state held 2 us (a copy of the sequencer with 100
    settling cycles, four corners, schematic) put out - thr back below zero 560-600 ns
    after ten at ss_hot and ss_cold (300 ns at tt, 200 ns at ff_cold), and within
    1.5 mV of its settled value (-15.4 mV at ss_hot, -31 mV at ss_cold) by 800 ns. Fix:
    the sequencer holds `ten` high with the tone off for 32 cycles (640 ns) before the
    tone-off step, whose decisions then fall 840-880 ns after ten; the bist benches start
    from VSS on those gates, the worse rail, and run 0.65 us longer.
23. **The core's margins could not be read on the extracted core.** conv probed the Gm
    and quad devices by name (@m.xip.xan.xgc.xcore.xm1a...); the extraction is flat,
    finger by finger, under other names, and the run stopped on the missing vectors
    (signoff sim conv at tt with the layout). Fix: sense devices in the bench, one finger
    of each, driven by the core's own terminal voltages through ideal sources, whose VDS
    and VDSAT give the margins on the schematic and on the extraction alike.
24. **Block benches drove their controls at 1.8 V whatever the supply.** The attenuator
    and rectifier_law benches altered their control sources to `dc=1.8`, so at 1.62 or
    1.98 V the switches saw another gate drive than the IP gives them (found while moving
    the benches to signoff sim --at, W4). Fix: the benches read the supply's value
    (@vdd[dc]) and drive the controls from it.
25. **Tail margins lost at the crossings.** conv_cell at the crossings (signoff sim
    --schematic, make crossings) gave the tails' least VDS - VDSAT 0.027 V (bottom) and
    0.046 V (cascode) with slow devices, low resistors, 1.62 V and 125 C, and 0.036 V
    (bottom) with fast devices, low resistors, 1.62 V and 125 C, against the 50 mV
    budget. Cause: VRF = Vgs + I*Rx falls with the resistor corner while the tails need a
    fixed headroom. Attempts (conv_cell at the crossing points, schematic):
    (1) Rx +11 % and the reference's Rb +13 %: tails 0.046 / 0.055 V there, but VRF's
    PMOS kept only 0.022 V at ss_hot (VRF 1.24 V), since its margin is about
    VBP + |Vtp| - VRF whatever its size; (2) the tail cascodes doubled (W=520, with the
    reference and replica cascodes alike) with Rb +13 %: the cascodes fell to 0.017 V;
    (3) cascodes doubled, Rb +3 %, Rx +4 %: 0.070 / 0.039 V; (4) cascodes doubled, Rb as
    before, Rx +6.5 %: least tail margin 0.049 V (cascode, slow devices, low resistors,
    hot, 1.62 V), every other tail margin >= 0.057 V, VRF's PMOS 0.036 V at ss_hot. (4)
    is in src/tail_mirror.sp; the two figures under 50 mV are on the pending list
    (crossings_margins).
26. **Layout: metal-1 minimum area** (76 errors in KLayout's deck, 228 in Magic's). The
    kit's generator puts the gate contacts alternately top and bottom at L = 0.15; the
    small metal-1 pads on the side tied only by poly, and the dummies' far gate pads,
    were left isolated. Fix: metal-1 straps on both sides of every unit and a metal-1
    block at each end of each dummy.
27. **Layout: a changed generator parameter had no effect.** The script's `load` picked
    up device .mag files left in build/layout by the previous run and painted over
    them. Fix: the script deletes each device cell's .mag before drawing it and saves
    none.
28. **Layout: the routes cost 0.57 dB of gain** (11.93 dB extracted against 12.50 dB
    schematic, core bench at tt). Cause: csp-sp and csn-sn at 46 fF each, from
    full-height drain and source metal-1 strips facing each other on a 0.48 um pitch.
    Fix: contacts and metal-1 on the lower 40 % of the source strips and the upper 40 %
    of the drain strips (45 % in the quad): csp-sp 23 fF, csp-ifp/ifn 3.6 fF, 12.09 dB
    extracted (core bench at tt).
29. **The comparator left evaluations unresolved at low common mode** (W2; entry 20's
    ss_cold finding). Comparator block bench, signoff sim at ss_cold, 0.6 V common mode:
    11 evaluations unresolved, CLK to out 6.6 ns. Cause, found over three attempts: at
    ss, 1.62 V and -40 C the NMOS and PMOS thresholds of standard devices add up to nearly
    the supply, so the standard-threshold latch barely regenerates; and the input pair,
    near its threshold at 0.6 V, is pulled about 65 mV lower by its own drain kickback in
    the first evaluations after `ten` rises, the only path by which the latch's falling
    side discharges. Attempt 1, a same-area wider pair (W=288 L=1 or W=576 L=0.5) alone:
    4-5 of 24 decisions still unresolved. Attempt 2, a double-tail comparator with a
    low-threshold latch: every evaluation resolved (worst 5.1 ns at 0.6 V), but thr_mm
    read one-sided errors of -0.86 to -1.82 dB on samples 2-5 and no flip at all on
    sample 1 (a larger latch inverted every decision); not kept (thought to be the
    output latch set from one latch output while both rise together; not shown by a
    waveform). Attempt 3, in the StrongARM: low-threshold cross-coupled devices
    (nfet_01v8_lvt W=16 L=0.6, pfet_01v8_lvt W=16 L=0.35), the input pair at the same
    area and four times the W/L (W=288 L=1), a 1.2 pF MIM on each input (the common-mode
    dip during evaluation from 65 to 51 mV) and the output latch's sensing PMOS at
    L=0.15 (its trip from 0.61 to 0.70 V at ss_cold, still under the latch's metastable
    level, 0.76 V there): every evaluation resolved at every corner and common mode,
    worst CLK to out 7.32 ns (ss_cold, 0.6 V), thr_mm worst 0.768 dB over 20 samples
    (sigma 0.38 dB). Each step of attempt 3 alone: the low-threshold latch left 1-2
    unresolved; with the pair and the 1 pF loads CLK to out was 9.79 ns, since the
    falling output reached the 0.61 V sensing trip 3.5 ns after the latch resolved.
30. **The comparator bench's coarse ramp was biased by 1.1-1.8 mV.** The evaluating
    comparator loads its RC sources more than the idle replica does, so on the fast
    one-way coarse ramp its inputs lagged; the fine ramps then started on the wrong side
    of the flip (ramp_ok 0 at ss_cold with zero hysteresis). Fix: the coarse ramp runs up
    and back down and takes the mean of the two flips. The clock-to-out measure t_co1
    needed a rising crossing that a 1 after a 1 need not make; it is now the last
    instant out is below 0.9 V.
31. **The comparator's ramp and margin checks at ss_cold, 0.6 V** (open). With attempt 3
    of entry 29 the hysteresis is -2.8 mV at 0.6 V (the original's was -0.5 mV at
    ss_cold): each decision leaves a differential charge on the 30 kohm sources and
    repeated decisions add up, so at offset +2 mV one evaluation after five 1s decides
    0 and at -2 mV two decide 1; ramp_ok and mrg_ok read 0 there (functional_failures 2),
    as they did with the original comparator. A 0.53 pF input capacitor gave -2.87 mV
    and a 9.99 ns CLK to out. The threshold's mismatch row holds this effect (thr_mm met);
    on the pending list (comparator_low_cm).
32. **The circuit's planted fault no longer reached the simulation.** lo_gates_swapped
    exchanged the LO gates of one switching pair in src/gilbert_core.sp; with the core
    drawn, the rows simulate its extraction, so a slip in the core's schematic shows only
    as an LVS mismatch, not in the conversion gain that the fault is there to move (and
    the restyled netlist no longer took the patch). Fix: the circuit fault is now a slip
    in the Gilbert cell, which stays a schematic: the lon coupler tied to the lop pin
    (tests/faults/lo_couplers_one_pin.patch), so that both quad gate lines swing in phase
    and the conversion is lost; it must fail function_typical. A slip in the drawn core
    is the layout fault (a missing drain via on a quad device, caught by lvs).
33. **A rectifier bench read 18 uA that the circuit does not draw.** With the comparator
    as the rectifier benches' load (its 1.2 pF inputs, entry 29) rectifier_law's supply
    current with ten high rose from 237.5 to 255.4 uA at tt (signoff sim at the corners).
    Cause: the bench's operating point, CLK low and ten high, left the comparator's NOR
    output latch at its metastable point (both outputs at 0.79 V), a crowbar through
    both gates; the comparator alone at the same inputs draws 0.6 nA. Fix: the load
    comparator has a supply of its own in both rectifier benches, whose currents are the
    rectifier's. The rows' benches take currents from transients that start with ten low,
    where the clear holds the latch.

## CI time, the sequencer's flow, the model and the defect campaign

34. **CI took 36 min 4 s** (commit a7806d9, against the 30 minutes it aims at). Cause:
    the rows simulated the drawn core as Magic writes it, one device a finger: 146 MOS
    where the schematic has 20, and every whole-IP bench spent most of its time
    evaluating them (conv at tt: 134 s of analysis against 86 s with the schematic core,
    two runs side by side, `rusage` in a copy of the deck; the same number of time
    points). Fix: `make layout` writes the core's own extraction (layout/extract.tcl:
    Magic, flat, capacitance only) with each device's fingers joined into one
    (layout/merge_fingers.py: w summed, nf the count, junction areas and perimeters
    summed by net), which the configurations name as `extracted`; signoff's pex check
    holds it to the schematic and to Magic's capacitance. 8 MOS, 2 resistors and 66
    capacitors; conv at tt 78 s; gain 12.316 dB against 12.327 dB finger by finger, and
    10.641 against 10.658 dB at ff, 1.62 V, 125 C (signoff sim conv at tt). CI then took
    23 min 8 s with the model and flow benches added (commit 5594a3f).
35. **The joined extraction first doubled some junctions.** Extracted cell by cell, the
    Gm drains came out with 1.3 to 2 times the area of signoff's own extraction and the
    two halves unequal (csn 70.5 um2, csp 53.3 um2, against 53.3 um2 each): a diffusion
    that a generator cell shares with its neighbour across the cells' edge was counted in
    both. Gain 12.148 dB, 0.18 dB low. Fix: the script flattens the core before it
    extracts; every net's junction area then equals signoff's extraction.
36. **The flow stopped at its first read of the SDC.** `set_timing_derate -early 0.95
    -late 1.05` gave STA-0110 (one of -early and -late a command). Fix: two commands.
37. **Yosys could not read the sequencer.** `read_verilog -sv` stopped at the pass rule's
    `return` in a function. Fix: the flow's slang front end (SYNTH_HDL_FRONTEND = slang);
    the logic bench's own synthesis uses `read_slang` too.
38. **The flow buffered the ports with delay cells** (clkdlybuf4s15_1 on all 14 ports,
    0.36 ns at ss of the verdict's 1.5 ns). Fix: BUFFER_PORTS_ARGS names buf_2; setup
    slack 0.54 to 0.66 ns.
39. **Delay cells in the asynchronous clear.** With a removal check timed from RST_N and
    TEST_EN (min input delay 0) the fast corner missed by 0.216 ns, and the repair put two
    1.1 ns delay cells in the clear that TEST_EN's fall must make at once. Cause: the
    release is synchronous (two flops), so a removal check from those pins means
    nothing. Fix: no hold check from the two asynchronous pins; their recovery bound
    stays.
40. **The logic bench could not run on the synthesised netlist.** It read the settling
    and step lengths as the DUT's parameters (dut.SETTLE_CYCLES), which a netlist does
    not have. Fix: they are the bench's own parameters, passed to the RTL and equal to
    the defaults that synthesis fixes; the bench then runs on both (rtl/run_bench.sh),
    with the kit cells' zero-delay functional models. With unit-delay models the bench's
    0.5 ns and 1 ns windows after TEST_EN's fall are too short for paths several cells
    deep (12 checks missed); the routed layout takes 3.15 ns at ss from TEST_EN's fall
    to `ten` low (flow, per-corner timing), which the datasheet states.
41. **The model's load read 690 ohm in an AC run.** With the LO static the balanced quad
    joins the two IF nodes through two of its devices. Fix: the model bench reads the load
    in a transient with the LO running, from probe currents at 25 and 75 MHz: 888 ohm at
    tt against RL's 1.1 kohm (the switching quad still shunts it).
42. **All of the model's fit circuits in one deck took 62 s a corner.** Every point of the
    DC sweep fell back to gmin stepping of the whole netlist. Fix: a deck for each
    circuit, two ngspice at a time: about 7 s.
43. **The model read 0.6 dB low at tt with a1 from the DC sweep.** The pair's
    transconductance at 2.405 GHz is 0.25 to 0.8 dB above its DC value over the corners:
    the tails' capacitance at sp/sn shunts Rdeg. Fix: the DC polynomial is scaled to an AC
    point at the RF; the model then reads 0.16 to 0.27 dB low at the four corners (model
    bench, signoff sim). The rest, not found: the fit holds the pair's drains at DC, while
    in the mixer csp/csn ripple at twice the LO (not tested).
44. **The model's deck was singular at the LO pins.** Pruning the mixer path's loose
    nodes also removed the LO sources, since the model's own pins were not counted as
    connections. Fix: they are counted.
45. **The model's planted fault voided the bench instead of moving its figure.** The
    check that the AC point sits at the RF compared numbers that `echo` prints with five
    digits. Fix: a relative tolerance of 1e-4 (the next AC point is 2e-3 away); the fault
    then moves gain_error_db to 2.99-4.44 dB at the four corners.
46. **The model's IIP3 was 8 dB above the IP's.** The model sets its IIP3 from the
    transconductor's fitted a1 and a3 (+5.0 to +7.6 dBm over the corners), as its
    equations say; the iip3 row reads -1.1 to -1.9 dBm on the transistors, and a two-tone
    run of the Gm pair alone at the RF reads +6.3 dBm at tt (model bench's circuit, drains
    held). So the IP's third-order distortion is made past the Gm pair, in the quad and the
    loads, which the model did not carry. Fix: the model carries an odd term at the IF
    (c3 of v_x), fitted by the model bench from a two-tone run of the quad, loads and
    followers driven by currents at the corner; the row model_iip3_error holds the
    model's two-tone IIP3 to the transistors' mixer path (model/README.md; and 54).
47. **The campaign counted every caught fault as "no result".** `signoff sim` exits 1 when
    a row misses, and a caught fault misses signature_pass on purpose. Fix: the campaign's
    benches run under names of their own (fault_dc, fault_bist, fault_conv) that no row
    judges, so a non-zero exit means a failed run.
48. **The campaign's first summary counted faults not yet run as "no result".** Fix: the
    coverages count the faults that ran, and the classes not yet run are listed by name.
49. **The campaign did not fit the time left for it:** 85 classes of about 11 min of bist
    each on the schematic core (the trial's runs at tt), some 16 CPU-hours. Fix: fault
    collapsing (a class is simulated once for all its identical faults: 197 faults, 85
    runs) and the campaign's own copy of bist with a 20 ps largest step: the fault-free
    signature on the schematic core is 01111 at both steps (the campaign's trial at 10 ps
    and its run at 20 ps), and the rows' bist at tt with the drawn core extracted gave the
    same signature at both steps with the comparator's input within 0.35 mV at every
    decision (a run of each). The rows' bist keeps 10 ps.
50. **The defect campaign's coverage is under its aim** (open): the signature flags 117 of
    197 faults (59.4%) against 80% (make faults, tt). Cause: the self-test screens the gain
    within a window of +-5 dB of tone, and the 80 faults that it misses (mostly 1 kohm
    bridges and opens) leave 8.94 to 15.0 dB of gain, inside the window and above the
    8 dB row. Three attempts at a finer screen, each read from the campaign's table (every
    fault's SIG and conversion gain, make faults on the tree of 5594a3f, tt) against the
    good part's signatures and gains at the corners (CI of 5594a3f) and the crossings
    (make crossings, 2026-12-24):

    - **Attempt 1, PASS also needs b2** (the -6 dB step: the screen 3 dB tighter on the
      low side): it flags the 8 misses that read 01100, 125 of 197 (63.5%), but the good
      part reads 01100 at the two hot, low-supply crossings (docs/blocks.md) and would fail.
    - **Attempt 2, PASS also needs b3 = 0** (an upper bound at the -9 dB step): it flags the
      16 misses that read 01111, 133 of 197 (67.5%), but the fault-free core of the
      campaign (schematic, tt) and the good part at ss_cold (CI) read 01111 and would fail.
    - **Attempt 3, the best window of any one-tone gain screen** (an ideal measure of the
      gain, no step or mismatch): each miss's gain against the campaign's fault-free
      12.73 dB, and the good part's spread against its typical 12.32 dB. A window that
      passes the good part at the corners and crossings (-2.94 to +1.65 dB) flags 14 more
      misses, 131 of 197 (66.5%); at the corners alone (-1.06 to +1.47 dB) 34 more, 151
      of 197 (76.6%). 66 of the 80 misses change the gain by less than the corners and
      crossings do to a good part.

    So 80% is out of reach for a screen by the gain at one tone: the best is 59.4% with
    the pass rule as built. The DC check on the same faults adds 52: signature or DC
    flags 169 of 197 (85.8%).

## Noise figure and defect coverage

51. **The noise estimate read the self-test's rectifier in the RF band.** The noise bench
    gave 16.78 dB at tt in the CI run of 5594a3f, with the rectifier's input pair at 7.7% a
    device although it is off with the test mode off (Vgs -0.9 V, no drain current): the
    noise of its body-resistance network (BSIM4's rbpb, rbdb, rbps, rbsb, rbpd) couples
    through the pair's gate capacitance and the 8.2 pF couplers onto the IF pins, and
    meas.noise read it in the 2.401-2.410 GHz band together with the contributors before
    the IF nodes. Noise that appears at the IF pins in that band stays at the RF; the
    mixer does not convert it. Fix: every block after the IF nodes (the IF buffer, the
    rectifier, the comparator) is read in the IF band (meas.noise, AFTER_IF; known answer
    in tests/test_noise.py). The same CI records then give 16.03 dB.
52. **The noise figure over the stretch row** (16.03 dB after 51, against 14; met by the
    design of 53, with the constraints that it states in place of the plan's budgets).
    A split tail's noise current at sp divides between the two Gm devices: the share
    Z/(Z + 2/gm) that crosses Rdeg (Z between sp and sn) reaches the IF as differential RF
    current, about half of it with Rdeg = 100 ohm and 1/gm ~ 48 ohm. On the CI records of
    5594a3f, read as 51 reads them: the tails 32% of the IF noise, the Gm pair 20%, Rdeg
    15%, the quad 11%, the bleed 10%. Three attempts, each run at tt through signoff sim
    on 2026-12-25 (noise, conv; conv_cell for the margins, on the schematic):

    - **Attempt 1, a capacitor across Rdeg** (degeneration lowered at the RF alone, no DC):
      an ideal Cx between sp and sn, the drawn core extracted. Cx 0.5 / 1 / 2 pF: 14.57 /
      13.27 / 12.04 dB, with the gain up to 13.86 / 15.28 dB and IIP3 down to -2.94 /
      -4.50 dBm (Cx 0.75 pF: 14.65 dB of gain, -3.81 dBm). With RL shortened to give the
      gain back, a 0.9 pF MIM (W=L=21.2) and RL W=2 L=3.4 read 13.59 dB, 12.48 dB of gain
      and -3.85 dBm at tt (Cx 0.7 pF and RL L=4.2: 14.04 dB; 0.8 pF and L=3.5: 13.84 dB),
      and bist passed at ss_hot and bist_low was flagged at ss_cold. But with less
      degeneration the gain follows gm over the corners: 12.26 dB at ss_hot and 14.89 dB
      at ss_cold (2.41 dB over typical, against the plan's budget of 1.5 dB), and 8.52 dB
      at the crossing of least gain (ff devices, low resistors, 1.62 V, 125 C; 9.38 dB
      before), over the seven crossings 8.52 to 15.08 dB against 9.38 to 13.97 dB (conv at
      each, the drawn core extracted). Rejected: it spends the main row's margin and the
      self-test's window on a stretch row; not kept (the trial's commit eea0e20 was
      reverted in src/).
    - **Attempt 2, one tail at Rdeg's mid point** (both tails joined at rdm, so that their
      noise is common mode): 14.31 dB with the tails' share gone, 12.46 dB of gain (the
      schematic core, against 15.91 dB and 12.73 dB for it as built). Still over 14 dB,
      and the tails' 2.6 mA now crosses Rdeg/2: 65 mV less for the tails, whose cascode
      falls to -0.006 V of VDS - VDSAT at ss_cold and 0.010 V at ss_hot. Raising VRF by
      54 mV (Rx L=28.6) gives the cascode 0.035 V at ss_cold but leaves VRF's bias PMOS at
      -0.018 V at ss_hot (14.32 dB). Out of the headroom that 1.62 V leaves.
    - **Attempt 3, the Gm stage's current scaled** (Gm pair, quad, Rdeg, tails, bleed, RL
      and the IF filter scaled together, so that the densities, drops and gain stay):
      x1.5 reads 14.34 dB at 5.25 mA of supply, x2 13.28 dB at 6.54 mA (schematic core;
      12.68 dB of gain, the tail cascode 0.051 V at ss_cold). x2 meets the stretch row but
      draws 6.54 mA against the plan's 4.5 mA budget and the row's 7 mA, and doubles the
      drawn core; within the plan's 4.5 mA (about x1.2) about 15.3 dB, interpolated
      between the runs as built and at x1.5 (x1.2 was not run).

    Within the plan's budgets (the 4.5 mA of current, the 1.5 dB of gain spread over the
    corners, the 50 mV of VDS - VDSAT at 1.62 V) none of the three reaches 14 dB: the row
    stays unmet at 16.03 dB. It is reachable by spending the current budget (attempt 3,
    x2), which is not done here.
53. **The noise figure within the stretch row, and what it cost.** The channel was allowed
    5 mA of supply at tt, 11 dB of gain at every corner and 9 dB at every crossing, IIP3
    of -4 dBm at every corner and 50 mV of VDS - VDSAT at the corners (no bound over
    typical gain, the self-test rows holding). Each trial below was run through signoff sim
    on 2026-12-25 (noise at tt; conv at tt and at ff_cold with its crossing rows; iip3 at
    ss_cold), the drawn core extracted:

    - **All currents x1.3** (IBIAS 130 uA: the tails, the bleed and the quad together):
      16.19 dB. The loads, the bleed and the quad grow with the Gm pair; no gain.
    - **The tails' bottom devices at L = 0.5** (the reference and replicas with them, so
      vdsat rises at the same current): 15.91 dB, 0.12 dB for 33 mV of tail margin at tt.
      The tail's noise at the RF is set by its cascode pair, not by the bottom device's gm
      alone.
    - **A MIM across Rdeg with RL as it was:** 0.5 pF 14.54 dB, 0.7 pF 13.95 dB with
      14.53 dB of gain at tt. With RL shortened to W=2 L=4.3 (0.7 pF) 14.01 dB, 13.20 dB
      of gain, 9.38 dB at the fast, hot, low-supply crossing and IIP3 -3.94 dBm at ss_cold;
      0.75 pF with L=4.2: 13.87 dB but -4.09 dBm at ss_cold. The noise and the IIP3 pull
      against each other through the gain at ss_cold (15.5 dB), where the quad and the
      loads compress.
    - **2 pF LO couplers** in place of 1 pF (the LO at the quad gates about 5% higher):
      IIP3 at ss_cold -3.85 dBm from -3.94, gain +0.04 to +0.14 dB; the frozen-quad
      noise estimate does not see it.
    - **The bleed at 15 x its replica** (0.78 mA a side from 0.88): the quad and RL carry
      0.52 mA instead of 0.41, so the IF swings further before the quad's current runs
      out; RL W=2 L=3.6 keeps the drop at 0.42 V, and the 0.9 pF MIM gives the gain back.
      13.44 dB, 13.08 dB of gain at tt, IIP3 -2.91 dBm at tt and -3.73 dBm at ss_cold.

    Kept: the 0.9 pF MIM across Rdeg, the bleed at 15 x, RL W=2 L=3.6, 2 pF LO couplers, and
    the IF filter scaled with RL (0.77 pF across, 0.37 pF to VSS: its pole stays near
    115 MHz; the figures above moved by under 0.02 dB). Over the corners (signoff sim):
    gain 12.82 (ss_hot) to 15.38 dB (ss_cold), IIP3 -2.91 to -3.73 dBm, 3.97 mA at tt;
    over the seven crossings (conv) 9.34 to 15.60 dB, the tail cascode 0.050 V at its
    worst (ss devices, low resistors, 1.62 V, 125 C). bist passed at ss_hot and ss_cold
    (SIG 01111) and bist_low was flagged at ss_cold (00000). The gain now spreads 2.3 dB
    above typical at ss_cold, as the plan's budget of 1.5 dB did not allow: the self-test
    rows hold it (see the datasheet's margins). CI's figures are in the README.
54. **The model read 1.04 dB too linear once the bypass MIM came in.** model_iip3_error at
    tt: the model -1.86 dBm against the transistors' -2.89 (model bench, signoff sim).
    Cause: the Gm pair's polynomial came from a DC sweep, where Rdeg degenerates it in
    full, and was scaled to the RF slope by one factor for a1, a2 and a3 alike; with the
    MIM the RF slope is 1.50 times the DC one. A degenerated pair has a1 = g1/(1 + T),
    a2 = g2/(1 + T)^3 and a3 = g3/(1 + T)^4, so a3 grows as the fourth power of that
    factor. Fix: model.fit.at_rf (known answers in tests/test_model.py); the error is then
    0.22 dB at tt, 0.15 at ss_cold and 0.01 at ss_hot (model bench, signoff sim).

55. **The noise design cost the self-test's coverage** (open). make faults on the final
    circuit (2026-12-25, tree of d6a4de3, tt, schematic core): the signature flags 93 of the
    197 faults that the earlier campaign had (47.2%), against 117 (59.4%) before the noise
    design, and 97 of 221 with the 24 pulled gates. It no longer flags the four Rdeg opens
    (the bypass MIM carries the RF, and the gain rises 0.8 dB), the twelve 1 kohm bridges
    from csp or csn to VSS (11.4 dB at tt) and the eight 1 kohm bridges from a quad drain
    to VSS (7.1 dB at tt, 5.3 dB at ss_hot: SIG 01100, PASS). Cause: the typical gain rose
    about 0.8 dB (CI: 12.32 to 13.08 dB) under a threshold that stayed at 26.1 mV at the IF
    pins, so the screen sits about 5.8 dB of tone under the typical -3 dB step instead of
    5 dB. The drain-to-VSS bridges are worse than the threshold explains: the differential
    IF falls 6.3 dB (conv) and the −3 dB step still reads 1; what the rectifier makes of the
    unbalanced pair was not examined. The tester's DC flags all eight. Not fixed: moving
    the threshold with the gain (the rectifier's reference divider, the thr_mm bench and
    the bist margins at every corner and crossing), and a look at the rectifier's response
    to an unbalanced IF, are the next changes to simulate; none has been yet.
56. **The clear's release had 0.07 ns of room at ss -40 C.** With the flow timing ss at
    -40 C 1.60 V besides ss at 100 C (ss -40 C is the slower for the flip-flops: the
    verdict's setup 0.44 ns against 0.36 ns), the check of the asynchronous clear's release
    against CLK left 0.07 ns against the 0.1 ns that the flow holds (flow bench on 2 cores,
    2026-12-25). Fix: the flow's own repair, one delay cell (dlygate4sd3_1) between the
    synchroniser and the clears of 13 flip-flops; TEST_EN's fall then clears DONE, PASS and
    SIG about 1.3 ns later at ss (about 3.8 ns, one-off timing runs of the routed layout).
    With the margin at 0.05 ns the flow still added two such cells.
57. **`make crossings` stopped at its first point.** The comparator bench's voided run at
    ss, 1.62 V, -40 C (the t_sa1 measure of comparator_low_cm) made `signoff sim` exit 1,
    and the recipe's `|| exit 1` ended the loop before the six other points ran (2026-12-25,
    the final circuit). Fix: every point runs, and the target lists the failed runs and
    exits 1 at the end (Makefile, crossings).
58. **CI printed 0.0 core-minutes of CPU.** `.ci/run` took bash's `times` inside `$(...)`,
    which counts a subshell's children, not CI's (the clean-clone CI of bd3a8d4). Fix:
    `times` writes to a file from CI's own shell; the clean-clone CI of ac093b8 printed
    115.0 core-minutes.
59. **The named bridge no longer cost 10 dB.** The specification's resistive short across
    the transconductor was 115 ohm between csp and csn, set on the cell before the noise
    design; with 0.52 mA in the quad and RL ~0.8 kohm it cost 9.13 dB (make faults, tt).
    Fix: `faults.py named` again on the final cell: 99.1 ohm, 10.02 dB.
60. **Trial runs of the campaign read a circuit that changed under them.** Runs of the
    campaign's new parts in this work tree, while the Gilbert cell was edited, mixed the two
    circuits (an ss_hot gain of 9.97 dB where the unchanged cell gives 6.39 dB). Fix:
    tools/faults.py gives a class or the windows no result when the circuit or benches
    changed during their runs; the campaign ran in a work tree of its own at commit d6a4de3.

## The I/Q pair's LO path and bias

Block benches on the schematics (signoff sim, signoff/bielt_iq.toml and
benches/crossings_iq.toml, 2026-12-25), unless an entry names the iq bench.

61. **The divider did not divide at tt: no current, no swing.** Its clock gates' bias
    (0.6 VDD) came from a 60 kohm divider through 10 kohm gate resistors, and the 0.6 pF
    LO2 couplers on the low-impedance LO2 source made a 26 ns time constant: at 20 ns the
    bias had reached 0.76 of its 1.08 V, the tails were starved (0.23 mA in all), and the
    start kick came before the latches had gain (lo_divider bench, tt, from power-up).
    Fix: a 15 kohm divider, 5 kohm gate resistors, 0.4 pF couplers, the kick at 3-6 ns.
62. **The divider's swing was 0.308 V at tt** (0.6 mA tails, 750 ohm loads, tracking pairs
    W=8): the tails sat at 0.24 V of VDS and lost current, and W=8 could not steer on a
    0.3 V input. Fix: the clock gates' bias raised to 2/3 VDD, tracking W=12, regenerating
    W=8 (lo_divider bench, tt).
63. **The divider's swing was under 0.3 V at the hot, low-supply, low-resistor points**
    (0.234 V at ss devices with low resistors, 1.62 V, 125 C; 0.276 V at ff, 1.62 V,
    125 C; at 0.3 Vpp of LO2 the first had 0.10 V and took 20.05 ns to start): at 125 C
    the clock and tracking pairs did not steer the whole tail on ~0.25 V, and the tails
    were short of VDS at 1.62 V. Fix, step by step: tracking 16 / regenerating 12 (0.259
    V), clock pairs W=24 with 0.4 pF couplers (0.277 V), the clock bias at 5/7 VDD (0.288
    V), 13 tail units (0.321 V) (lo_divider bench at the crossings).
64. **The VGS/R reference for vbd settled at a wrong point** (31.5 uA for 50 uA; iq_bias
    bench, tt): this kit's pfet_01v8 needs 1.0-1.3 V of gate drive and the loop needed
    more supply than 1.8 V leaves; a VGS reference also falls when hot, where the LO is
    weakest. Fix: VDD/2 across a res_high_po, held by an amplifier.
65. **The first VDD/R loop lost its output device at ss_cold** (-0.073 V of VDS - VDSAT,
    the regulated node 29 mV off): the amplifier's output had to sit one follower gate
    drive below that node, a drive that moves 0.45-0.75 V over the corners. Fix: a PMOS
    from VDD into the resistor to ground, its node held at VDD/2, an LVT input pair.
66. **The amplifier's tail left saturation at 125 C, 1.62 V** (-0.010 V). Fix: input pair
    W=8 L=1, tail W=4 L=4: +0.073 V (iq_bias bench at the crossings).
67. **The channel copies gave 89-96 uA at ss_cold** with a regular pfet mirror: the 1/10
    NMOS copy was near triode. Fix: LVT PMOS, NMOS at L=4: 98.4-102.6 uA over the corners.
68. **The channel copies mismatched by sigma 0.51%** (W=80 L=2; iq_bias bench, 20
    samples at tt). Fix: W=160 L=4: 0.254%.
69. **The first buffer gave 0.331 V of LO at the quad gates at tt** (0.264 V at ss devices,
    low resistors, 1.62 V, 125 C; pair W=12, loads ~450 ohm): the load put the output pole
    near 2.4 GHz and 0.3 V of input barely switched the pair. Fix: loads ~1.1 kohm, a wider
    pair (lo_buffer bench, schematic core).
70. **A wider buffer pair loaded the divider past its 30 fF a side** (W=24: 38 fF, W=18:
    31 fF at ff_cold). Fix: W=16.8; loads of ~1.3 kohm gained under 1% of LO and took the
    pair's margin to 0.04 V, so they stayed at ~1.1 kohm.
71. **The buffered LO at the quad gates fell to 0.340 V at ss_hot** (the pair needs 0.385
    V, the fundamental of a 0.77 Vpp sine; iq bench, the drawn core extracted, first cut,
    2026-12-25): the buffer works past its output pole, so its swing goes as I/(wC), and
    its tail, tracking VDD/2 over a res_high_po, falls to 38 uA a unit at ss_hot; the
    extracted core's gates load it more than the schematic's did in its block bench
    (0.402 V there). Fix: the divider's tails 13 -> 15 units with 680 ohm loads, the
    buffers' 24 -> 30 units with 860 ohm loads (the buffers then draw 2.95 mA together
    against the plan's 2.5): 0.398 V at ss_hot, 0.393 V at ff devices with high
    resistors, 1.62 V, 125 C, the least of the corners and crossings.
72. **The pair's image rejection was 28.72 dB at its worst mismatch sample** (row: 30 dB,
    worst of 20 at tt; iq bench, first cut): the LO's quadrature at the quad gates had a
    sigma of 0.98 deg and the channels' own phase mismatch 1.27 deg. By group (mismatch on
    in one group, off elsewhere, 20 samples): the divider's clock pairs 0.91 deg, the rest
    of the divider 0.26, the buffers 0.11; the clock pair gives 0.124 deg a mV of offset.
    Fix in the LO path: clock pairs W=24 L=0.15 -> W=64 L=0.3 (offset sigma 3.5 -> 1.3
    mV), 1.15 pF LO2 couplers, 1 kohm gate resistors, the divider's and buffers' loads at
    W=4: the LO's quadrature sigma 0.40 deg. The row still misses (entry 77).
73. **With big couplers the divider started late**: clock pairs W=48 L=0.3, 1.15 pF
    couplers and 5 kohm gate resistors took 18.2 ns to divide at tt and did not within 20
    ns at ss_hot (the couplers charged through ~8 kohm, ~15 ns). Fix: 1 kohm gate
    resistors.
74. **Raising the buffer alone fell short** (28 units, 930 ohm: 0.350 V at ff devices with
    high resistors, 1.62 V, 125 C): the divider gives only 0.28 V there and the buffer
    does not fully switch. Fix: more divider current (15 units). A higher buffer load
    (1.09 kohm at 30 units) gave less (0.377 V there) and took the pair's margin to
    -0.026 V: past the output pole more R costs headroom only.
75. **A VDD - VSG reference for the LO tails did not help**: a pfet_01v8 diode put the
    reference at 0.53 V and the amplifier's tail out of saturation; an LVT diode moved the
    weakest unit to ss_cold (34.8 uA). iq_bias kept VDD/2 over a res_high_po.
76. **A cheaper clock-bias chain did not start the divider within 20 ns** (54 uA with a
    regular NMOS start-up device: no division by 20 ns at ss_hot, ss_cold and at ss
    devices with low resistors, 1.62 V, 125 C): the device stops a threshold below VDD
    (~0.88 V at ss_cold) and the chain's 7 kohm charges the rest in ~23 ns. Fix: an LVT
    start-up device W=4 (worst start 13.6 ns, ss_cold). At 0.6875 VDD the 0.3 Vpp start
    took 20.08 ns at the last point; a 75 uA chain started but took the divider to 1.512
    mA; 0.7 VDD with the W=4 device kept both.
77. **After the LO path's repair the image rejection read 24.50 dB** (sample 2 of 20 at
    tt; iq bench, the drawn core extracted). The LO's quadrature sigma at the gates fell to
    0.40 deg, but the repair changed the divider's device count, which moves the kit's
    mismatch draws for every device after it, the channels' too: on the new draws the
    channels' own phase mismatch has a sigma of 2.3 to 2.7 deg against 1.03 to 1.27 on the
    old (the first cut on the new draws: 24.37 dB; the new LO path on the old draws: 32.82
    dB). With a perfect LO the old draws give 30.2 dB. Not fixed: the channels are the
    single channel's blocks, shared with bielt; the row stays pending.
78. **The channels' own phase mismatch comes from tail_mirror** (iq bench, 20 samples at
    tt, mismatch on in one group of devices at a time and off elsewhere by the kit's mult
    parameter, which divides only the mismatch draw: same nominal figures, the same 20
    draws as the whole run). IF phase sigma by group: tail_mirror 2.39 deg of the whole
    2.50 (gain difference 0.173 of 0.214 dB), the bleed PMOS 0.12, iq_bias's copies 0.09,
    RL 0.05, the quad 0.02, the Gm pair and if_buffer under 0.01. Cause: the quad's DC
    current is the tail's less the bleed's (1.3 - 0.78 mA a side), so a tail error shows
    about 2.5 times in it, a bleed error 1.5 times; the quad's gm sets a pole at csp/csn
    near the RF, and the pole's phase follows it (1 fF more at one csp moves the phase
    0.035 deg). Static offsets: the tail reference XMrb 0.62 deg/mV (Vth sigma 1.06 mV),
    the bleed replica's current source XMbrb 0.42 deg/mV (1.5 mV), the PMOS replica XMpr
    0.074 deg/mV (4.8 mV). A third attempt, VLO 0.08 V lower (XRa L 12.37 -> 17.5),
    doubled the quad's margin and gave 26.2 dB worst (phase sigma 2.16 deg; tt only), not
    enough. Not fixed: the cures are in tail_mirror and the bleed, which bielt shares
    (four times the area in the reference and the bleed replica, about +0.45 mA a
    channel; a smaller bleed ratio, at about 3.7 dB of gain; less capacitance at csp); none
    has been simulated.
79. **The pair's divider does not start within 20 ns of power-up.** Its block bench fed
    vbd from an ideal 50 uA reference and loaded each output with 40 fF: starts of 5.1
    to 13.6 ns. With the real iq_bias and lo_buffers as its load (the bench since the
    commit after 1f1d692) it starts 86 to 143 ns after power-up: iq_bias brings the unit
    current to half its value in 76 to 125 ns (its bench's start_unit_half_ns at the
    corners). Cause: the amplifier's 5 uA tail slews the gate node of the unit's PMOS
    copies, which carries their gates (W=4 and W=16 at L=2, ~0.35 pF) and the 0.2 pF
    compensation MIM, and VDD/2 comes through 93 kohm onto a 0.2 pF MIM (19 ns). The
    same bench shows the swing where the unit is least: 0.313 V at ff devices with high
    resistors, 1.62 V, 125 C (0.454 V with the ideal reference). Not fixed: a faster
    start needs the amplifier's current, the gate node's capacitance and the loop's
    compensation (entry 80) changed together, and the pair's figures run again.
80. **iq_bias's loop is underdamped.** A small-signal current into the regulated node x
    sees a closed-loop impedance that peaks at 133 kohm at tt, 1.9 times Rv's 70 kohm and
    52.9 dB over its low-frequency value (50.0 to 55.1 dB at the corners; the iq_bias
    bench's loop_peak figures, added with this finding): about 30 degrees of phase margin
    by a two-pole estimate. Cause, by a hand estimate not simulated apart: the second pole at x (Rv's 70 kohm
    against the amplifier's W=8 L=1 input gate, ~75 fF, near 30 MHz) sits under the loop's
    crossover.
    The start-up transient shows no ringing at the corners because the loop slews there.
    Not fixed (entry 79).
81. **lo_detect's first comparator was slow.** With a 10 uA tail, W=4 L=1 devices and a
    W=4 L=1 second stage, 0.3 Vpp of LO2 at ss_hot left lo_ok at 0.5 V 80 to 100 ns after
    `ten` rose, though the comparator had no offset at DC. Cause: its first-stage output
    carried ~45 fF and moved at gm x dV / C, ~9 V/us for a 7 mV difference. Fix: a small
    L=0.5 second stage and two units of tail current (its block bench, 2026-12-25).
82. **lo_detect's threshold followed VDD.** Its offset voltage was a VDD ratio, so the trip
    point ran from 0.212 Vpp at ss to 0.270 Vpp at ff_cold, 6% inside the 0.2 to 0.3 Vpp
    window. Cause: the replica comparison depends on that voltage alone, which moved
    +/-10% with VDD. Fix: the offset a resistor ratio of an NMOS diode's voltage run near
    its zero-temperature-coefficient current: trip 0.230 to 0.267 Vpp at the corners.
83. **lo_detect's comparator pair in triode.** With an LVT PMOS input pair over standard
    NMOS loads, lo_ok read 1 with LO2 absent at ss_hot. Cause: the loads sat at 0.76 V and
    left the pair 0.1 V: in triode, no gain. Fix: LVT NMOS loads (0.53 to 0.61 V).
84. **lo_detect read LO2 present when it was absent, under mismatch.** An earlier cut read
    high with LO2 absent in 2 of 8 fixed-seed samples at tt. Cause: the LVT PMOS pair's
    offset (~4.5 mV sigma at 32 um2; standard-Vt ~2 mV) and small followers. Fix: a
    standard-Vt pair W=32 L=1 (the tail keeps 0.09 V over VDSAT at ss_cold), followers and
    couplers doubled: low in 8 of 8. Still open: at 0.2 Vpp it reads high in 3 of the 8
    samples (the followers' ~3.5 mV sigma and the comparator's ~2 mV against a 2.6 to
    5.6 mV margin); the limit is set at the corners, where it holds, and an auto-zero or a
    trim would be the cure (on the pending list as lo_detect_mismatch).
85. **lo_detect's gate bias settled slowly.** 40 kohm gate resistors fed from a 53 kohm
    threshold chain kept the detector's difference moving ~150 ns after `ten` rose; at
    ss_hot, 5 GHz, 0.3 Vpp lo_ok crossed only at 150 ns. Fix: 10 kohm, settled in ~80 ns
    (lo_ok high 23 to 44 ns after `ten` at 0.6 Vpp, 51 to 89 ns at 0.3 Vpp).
86. **lo_detect's bench read its own crossing.** The high cases read 0.5 because the least
    lo_ok was taken from its VDD/2 crossing itself, and a case that may read either way
    (0.25 Vpp) sat with the must-read-high ones, so its `when` measure found nothing at
    ff_cold and voided the run. Fix: the least is taken from 1 ns after the crossing, and
    the 0.25 Vpp case is read as a level only.
87. **The pair's bist cost more than its budget.** The self-test's rows may cost 20
    core-minutes in CI. The pair's bist with the iq bench's trapezoid LO2 and the Sparse
    solver took 17.4 core-minutes at ss_hot with lo_detect a stand-in and the machine
    lightly loaded, and 20.4 with the real lo_detect (about 10% more) under load; the flow
    on 8 threads took 6.1 core-minutes more (1.9 on 2, the same figures). Cause: the
    trapezoid's corners set a third of the simulation's time (the iq bench at tt: 50 s,
    35 s with a sine; 8347 time points against 5138 in its window), and the flow's threads
    spin. Fix: the self-test's LO2 a sine of the same swing (a tester's synthesiser; the
    weaker drive for the divider and the detector), KLU as the pair's matrix solver (~10%),
    the flow benches on two threads, and the trapezoid's bist kept as a record at ss_hot
    (make iq-records). A smooth trapezoid (a behavioural source, 48 s) and Gear
    integration (80 s) were tried on the iq bench and not taken.
88. **CI one configuration after another would pass 30 minutes.** bielt's sign-off takes
    ~16 minutes of wall time, and the pair's bist is one ngspice run of ~15 minutes.
    Fix: .ci/run runs the configurations at once, each printing its own wall and CPU time,
    the cores shared out. Not enough yet: the CI of 0a1bd33 took 47 min 14 s, with the
    host stealing 15 to 46% of the CPU, and signoff starts each configuration's runs in
    the order of its rows (listing the benches first, in f73e7ca, changed nothing), so the
    pair's bist and bielt's bists began 8 to 20 minutes in; the CI of f73e7ca took
    43 min 21 s (pending, ci_wall_time).
