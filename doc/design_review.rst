Design review table
===================

The project's one review table: every finding of the review of the plan (D1-D11),
of the second reading of the plan (R1-R3), of the review of the first whole circuit
(W1-W8), of the review of the signed-off IP (X1-X12) and of the review of the I/Q plan
(I1-I5: the pair converts and has its self-test), each with its failing case, severity, fix (or the reason for none), the test or
run that shows it, and its status. "CI" means the test or bench runs in ``.ci/run``;
"recorded" means a run made outside CI whose figures are in docs/. Circuit figures name
the run that made them and whether they come from the schematic or the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 22 20 6 24 24

   * - id
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and status
   * - D1
     - IM2 and IM3 share the 4 MHz bin, IM3 and HD2 the 16 MHz bin
     - at -25 dBm tones and IIP3 = -3 dBm, IM3 alone reads as IIP2 = +19 dBm: iip2 fails with no mismatch
     - high
     - each two-tone bench runs twice, the second time with the 2.408 GHz tone inverted; meas/twotone.py separates the bins from the complex pair
     - tests/test_twotone.py (IM2 and IM3 in one bin; HD2 and IM3 at 16 MHz), benches iip3 and iip2 (CI). Done
   * - D2
     - a DC-coupled rectifier reads the IF offset as signal
     - a -35 dBm tone, or a mixer with no LO, reads PASS
     - high
     - rectifier inputs MIM-coupled (8.2 pF), biased from a res_high_po divider only while ``ten``; high-pass 2.0-3.9 MHz over the corners
     - rectifier_offset block bench (docs/blocks.md); make records: bist with the LO stopped, flagged. Done
   * - D3
     - the threshold divider hung on the filtered ``ref``, and kickback moved it
     - the threshold moves 30-80 mV during a decision
     - medium
     - threshold from a replica path on a DC divider; both comparator inputs through equal 30 kohm sources and equal MIM
     - comparator block bench through the real RC sources (kickback, offset); thr_mm (CI). Done
   * - D4
     - the self-test window did not hold (detector law)
     - signature_pass fails at ss_hot, signature_fail_low marginal at ff_cold
     - high
     - threshold referred to the tone through the replica; window budgeted in dB of tone
     - rectifier_law block bench at every corner and at the crossings (docs/blocks.md); docs/selftest.md margins by corner; bist, bist_low (CI). Done
   * - D5
     - the RF source left on the RF pins in the loopback benches
     - with the pins open (a tester's case) the port gets +3.5 dB, and a 10 dB weaker part reads PASS at ff_cold
     - high
     - atten, bist and bist_low run with the RF pins open; the datasheet states the condition
     - benches atten, bist, bist_low (CI); make records: bist_low with the RF pins terminated in 100 ohm, flagged. Done
   * - D6
     - a dead mixer passed; an unresolved latch held its last bit
     - no LO, no IBIAS or a stuck detector reads SIG 1111 and PASS
     - high
     - tone-off step first (b_off must be 0); five-bit SIG; the comparator's latch cleared before each decision; a bias-absent clamp in the rectifier
     - logic bench cases (CI); comparator block bench clear check; make records: LO stopped and IBIAS absent, flagged. Done
   * - D7
     - the isolation switch had no place; a 0.5 pF coupler cost 6 dB
     - at ss_cold the switch at VRF is barely on; -6 dB and +-1 dB over cap corners
     - medium
     - VSS-referenced sections, nfet isolation switch, 10 kohm hold to VSS, 3.2 pF MIM coupler
     - atten (CI); attenuator block bench (59 fF a pin, tone low, tt); port_load block bench (-0.044 to -0.056 dB over the corners). Done
   * - D8
     - headroom did not close at the ss corners
     - tails at 0.1-0.2 V at ss_cold; followers' outputs under 0.4 V
     - high
     - RL drop budgeted at the worst resistor corner; VRF from a Gm replica; LVT followers in isolated p-wells
     - conv prints each stacked device's least VDS - VDSAT with the LO and RF running, the core's from sense devices on the extracted core (CI, every corner); conv_cell at the crossings (W3). See W3 for what is left
   * - D9
     - a 70% bleed amplifies current errors into the IF DC
     - about 90 mV (3 sigma) at the IF against 50 mV of margin
     - medium
     - bleed about 68% from a cascoded PMOS mirror of an NMOS tail replica
     - iip2 prints the IF common mode on its 20 mismatch samples (CI); conv_cell at the crossings (docs/blocks.md). Done
   * - D10
     - the noise budget failed
     - NF 15-16 dB against the 14 dB stretch row
     - medium
     - Rdeg/2 = 50 ohm, degenerated bleed; then a 0.9 pF MIM across Rdeg (the degeneration lowered at the RF alone), the bleed at 15 x its replica so that the quad and the loads carry 0.52 mA, RL ~0.8 kohm and 2 pF LO couplers, against constraints that replace the plan's gain-spread budget: 5 mA at tt, 11 dB at every corner and 9 dB at every crossing, IIP3 -4 dBm at every corner (docs/failures.md 52 and 53)
     - noise (stretch row, CI): 13.44 dB (13.41 to 13.55 dB at 1, 2, 5 and 10 MHz), CI run of bd3a8d4, at tt, the drawn core extracted (16.03 dB before, CI run of a8f2c61). Met; the gain now spreads about 2.3 dB over typical at ss_cold, which the self-test rows hold
   * - D11
     - asynchronous inputs and stale state in the sequencer
     - TEST_EN near a CLK edge, power-up without reset, stale DONE and PASS, the comparator firing on the sampled edge
     - medium
     - two-flop synchroniser; asynchronous assert, synchronous release; results cleared at TEST_EN's fall; comparator on CLK's rise, sampled on its fall
     - logic bench cases for each input order (CI). Done
   * - R1
     - the self-test threshold was never run with mismatch
     - an offset of a tenth of the threshold lets a 10 dB weaker part read PASS
     - high
     - a fixed-seed mismatch run of rectifier, replica and comparator at tt against +-1 dB of tone
     - thr_mm, row selftest_threshold_mismatch (20 samples, CI). Done
   * - R2
     - the model's second-order term is commutated and gives no IM2 at the IF
     - the model shows an unbounded IIP2 whatever a2 is, and ships with every row met
     - medium
     - an uncommutated second-order term at the IF, sized from IIP2, with IIP2 and offset from the mismatch run, and a two-tone model run that returns them
     - model/bielt_mixer.va carries b2 v^2 uncommutated, sized from the worst IIP2 of the iip2 row's 20 fixed-seed samples (+39.05 dBm, sample 19) with that sample's IF offset (-11.85 mV); the model bench's two-tone run returns the set IIP2 within 0.073 dB and the set IIP3 within 0.069 dB at every corner (rows model_two_tone_iip2 and model_two_tone_iip3, CI run of 5594a3f). Superseded by X1 and X2: the typed IIP2 and offset are gone, and the rows that compared the model with its own parameters are replaced
   * - R3
     - CLK stopped as TEST_EN falls leaves the old PASS, and the next test never runs
     - a stale PASS reads as a fresh one
     - medium
     - TEST_EN low asserts the sequencer's asynchronous reset, released synchronously
     - logic bench "stopped clock" and "stopped mid-run" cases (CI). Done
   * - W1
     - the self-test depends on a start that a part cannot promise
     - from power-up, or with the rectifier's floating gates at VSS, the tone-off step reads 1 at ss_hot (SIG 11110, FAIL)
     - high
     - the sequencer holds ``ten`` high with the tone off for 32 cycles (640 ns) before the tone-off step, sized from the slowest start (from VSS, out - thr is back under 0 by 600 ns after ``ten`` at ss_hot and ss_cold and within 1.5 mV of settled by 800 ns); the logic bench has a settling detector case and an unsettled one (docs/failures.md 22)
     - bist and bist_low start with the four floating gates at VSS, the worse rail (CI, every corner; before the fix, from VSS at ss_hot: SIG 11110, FAIL); make records: bist from power-up (every node at 0 V, TEST_EN 1 us later) SIG 01111 / 01111 / 01111 / 01110 and PASS at tt / ss_hot / ss_cold / ff_cold (signoff sim of the record on the final circuit, 2026-12-25, schematic with the extracted core). Done
   * - W2
     - the comparator does not always resolve at low common mode
     - at ss_cold and 0.6 V, 11 evaluations unresolved and CLK to out 6.6 ns
     - high
     - in the StrongARM: low-threshold cross-coupled devices, the input pair at the same area and four times the W/L, 1.2 pF MIM on each input, a faster output-latch sensing inverter (docs/failures.md 29; two other attempts recorded there)
     - comparator block bench at the four corners and 0.6 / 0.9 / 1.2 V through the real 30 kohm sources: no evaluation unresolved, worst CLK to out 7.32 ns (ss_cold, 0.6 V) against 9 ns; thr_mm 0.768 dB worst of 20 (CI); bist at ss_cold passes (signoff sim). Left open: the bench's ramp and margin checks at ss_cold, 0.6 V (hysteresis -2.8 mV; docs/failures.md 31), on the pending list (comparator_low_cm)
   * - W3
     - the crossings had not run
     - fast devices with low supply and high temperature, or with high-value resistors, set other gain, headroom and bias than any corner
     - medium
     - each block's shortest bench and conv (the drawn core extracted) run at seven points (make crossings); the tails lost their margin with low resistors at 125 C and 1.62 V, and were mended (cascodes as wide as the bottoms, VRF's Rx +6.5 %; four attempts, docs/failures.md 25); the point of least gain is kept as two rows of the project's configuration
     - docs/blocks.md records every figure and margin at the crossings, with bist and bist_low at the four points of least margin (all pass or are flagged as they should); rows crossing_gain_fast_hot and crossing_tail_margin_fast_hot (CI). Left: the tail cascode at 0.047 V and VRF's bias PMOS at 0.036 V (ss_hot) against the 50 mV budget, the gain's 10 dB and the attenuator's 0.4 dB budgets at 1.62 V and 125 C (rows met), on the pending list (crossings_margins)
   * - W4
     - a second way to set a corner (tools/spicerun) beside signoff sim
     - a block bench's figure can mean another corner than the row's
     - medium
     - the block benches are ``[[bench]]`` entries of signoff/bielt.toml with no row; the Makefile's blocks, corners, crossings and records targets run them with ``signoff sim --corner --at``; tools/spicerun is retired
     - make blocks, corners, crossings, records (recorded in docs/blocks.md). Done
   * - W5
     - netlists opened with headers restating ports and currents, with paragraphs above devices
     - the reason for a size is not beside the device
     - low
     - no file headers; section labels in capitals; a short reason beside each device; ports and currents moved to doc/datasheet.md
     - read when each file was touched. Done for every file in src/
   * - W6
     - the review table was split in two files with no severity
     - a reader could not see one status per finding
     - low
     - this one table; docs/review.md is gone
     - this file. Done
   * - W7
     - the followers' p-well to deep n-well junction was left out of the schematic
     - about 80 fF an output missing from every IF figure
     - low
     - put back as its estimated capacitance, 85 fF from each output to VDD (the kit's pw2dn diode of the well's size is 59-98 fF over the corners; the diode itself made the solution noisy)
     - conv and atten at every corner (CI). Done
   * - W8
     - the IF output's common mode moves from about 0.35 V to 0.90 V over the corners
     - the baseband that follows does not know it
     - low
     - stated in doc/datasheet.md over the corners and the crossings; the followers' sinks' margin kept in the crossing runs
     - doc/datasheet.md table; if_buffer and conv_cell at the crossings (docs/blocks.md). Done
   * - X1
     - the model's IIP3 was the Gm pair's alone, and its row compared the model with its own a1 and a3
     - the model read +5.0 to +7.6 dBm where the transistors read -1.1 to -1.9 dBm; no circuit could fail model_two_tone_iip3
     - high
     - the model carries an odd term at the IF (c3 of v_x), fitted at each corner by the model bench from a two-tone run of the quad, loads and followers driven by currents; the Gm pair's DC polynomial is taken to the RF by the degeneration's feedback law (a3 with the fourth power of the RF/DC slope: docs/failures.md 54)
     - row model_iip3_error <= 1 dB at every corner: the model's two-tone IIP3 against the transistors' mixer path under the iip3 bench's tones (CI: 0.22 / 0.01 / 0.15 / 0.10 dB at tt / ss_hot / ss_cold / ff_cold, CI run of bd3a8d4, the model against the extracted core's mixer path). Done
   * - X2
     - IIP2 and the IF offset were typed into the model from one run at tt
     - a circuit change leaves them stale at every corner and nothing notices
     - high
     - the model bench runs a fixed-seed mismatch set of the mixer path at each corner (seeds 1 to 6, named in model/bench.py) and gives the model the worst sample's IIP2 and its IF offset; no typed constants
     - row model_iip2_error <= 1 dB at every corner against that run (CI: 0.12 / 0.10 / 0.09 / 0.09 dB; the worst sample's IIP2 +47.2 / +37.6 / +41.4 / +52.9 dBm, CI run of bd3a8d4). Done
   * - X3
     - every open was 1 Gohm in series, so an open gate kept its net's DC
     - 36 of 40 opens missed, 12 of them gates; a floating gate drifts to a rail
     - medium
     - each gate open also runs with the gate pulled to VSS and to VDD through 100 kohm (with the 1 Gohm kept), as faults of their own: 24 more faults
     - make faults (once, 2026-12-25, on the final circuit: of the 24 pulled gates the signature flags 4 (pulled to VDD), the tester's DC 16, either 20; none escapes). Done
   * - X4
     - misses were called harmless because each kept 8 dB at tt
     - a 1 kohm bridge across a quad device passes the signature at tt and falls under 8 dB at ss_hot
     - medium
     - every fault that the signature misses at tt also runs conv at ss_hot; a miss under the conversion_gain row's 8 dB there is an escape, listed with its count
     - make faults, the ss_hot column (8 escapes of 124 misses, every one a 1 kohm bridge from a quad drain to VSS: 7.1 dB at tt, 5.3 dB at ss_hot, SIG 01100 PASS; listed in doc/datasheet.md; docs/failures.md 55). Done
   * - X5
     - the DC check flagged 50 mV at any node with no allowance for a good part's spread, and read the internal ``verdict`` as a pin
     - 83.2% is not a test that a tester could run
     - medium
     - the tester's DC reads the IP's pins (RF, LO, IF, IBIAS, test tone), the IF pins' difference and IDD against windows from the good parts over the four corners and 20 mismatch samples at tt; the every-node check stays as a diagnostic, labelled so
     - make faults (tester's DC 65.2%, either with the signature 76.5%, the diagnostic 72.4%; the windows' runs named in doc/datasheet.md). Done
   * - X6
     - the campaign's pending line counted re-readings of its table as attempts, and gave one count
     - 66 of 80 misses at the corners and crossings, 46 at the corners alone; no attempt was a simulated change
     - low
     - the pending line gives both counts, and counts as attempts only simulated design changes
     - signoff/pending (fault_campaign_aim). Done
   * - X7
     - the files read far from the house style
     - a quarter of the comments bare labels, paragraphs above bare device lines, summaries of 7 to 26 lines, two files with two subcircuits, citations of notes and review ids
     - medium
     - every file in src/ and every row bench rewritten to the house style: labels, a size's reason on the device's line, a title line, one subcircuit a file (rectifier_path and bielt_analog split out); the facts that left the netlists are in the datasheet's block sections. Elements unchanged, compared line by line; conv, rectifier_law and thr_mm reran identical
     - read when each file was rewritten. Done for src/ and the row benches; the block benches (benches/blocks) keep their summaries
   * - X8
     - the datasheet's only linearity curve was the model's, and make model-sweep ran past the fit
     - the curve sat 8 dB off the transistors' IIP3, to 0 dBm a tone against a fit of +-0.15 V at the port
     - medium
     - make two-tone (tt, outside CI) records the transistors' mixer path and the model together over -40 to -10 dBm a tone; make model-sweep stops at -10 dBm and marks the points past the fit (from -17.5 dBm)
     - doc/two_tone.png from make two-tone (make two-tone, 2026-12-25, the final circuit: the transistors' IIP3 -3.49 to -2.76 dBm and the model's -3.13 to -2.91 dBm from -40 to -20 dBm a tone). Done
   * - X9
     - the flow's slow corner was ss at 100 C, while the flip-flops are slower at ss -40 C
     - a setup path that closes at ss 100 C can fail cold, and the IP runs from -40 C
     - low
     - the flow repairs and times both slow corners (ss 100 C 1.60 V and ss -40 C 1.60 V) and the fast one, each with the 5% derate; logic_setup_slack is the worst of the two slow ones. ss -40 C is the slower (the same path, verdict to its flip-flop: the setup time 0.44 ns against 0.36 ns)
     - the flow bench (CI: setup +0.603 ns at ss -40 C and +0.654 ns at ss 100 C, hold +0.143 ns at ff, CI run of bd3a8d4). Done
   * - X10
     - the logic bench named a power-up case with RST_N high that it never ran
     - RST_N was driven low at 10 ps in every run
     - low
     - the bench runs a second time with RST_N high from power-up (every register unknown): TEST_EN low alone must clear every output before the first CLK edge, then the idle state, ``ten`` after the synchroniser and its clear; on the RTL and on the synthesised netlist
     - the logic bench, four runs of 55 checks (CI: 220 checks, no failure and no unknown output, CI run of bd3a8d4; a test copy whose reset ignores TEST_EN gives about 2,300 unknown outputs in the RST_N-high runs and none in the others (run once while building the case, not in CI)). Done
   * - X11
     - ``make conv``, the README's first command, exited 1 on a fresh clone
     - the run worked, but the recipe grepped for lines that signoff sim does not print
     - high
     - make conv reads gain_db and idd_ma from the run's own record (the conv bench's post step) and prints them, failing if either is missing
     - ``.ci/run`` runs make conv in its clean clone with an empty HOME (CI: conversion gain 13.08 dB, supply current 3.966 mA in the CI run of bd3a8d4). Done
   * - X12
     - the datasheet overstated the self-test's margins and omitted start-up behind the RF couplers
     - ff, 1.62 V, 125 C with mismatch: a good part can read FAIL
     - medium
     - none in the circuit; documents corrected
     - no project bench under mismatch there; pending (selftest_crossing_mismatch)
   * - I1
     - a master-slave divide-by-2 gives a quadrature phase of 180 degrees times LO2's duty
     - 52% duty gives 3.6 degrees and, with 0.1 dB of imbalance, 29.9 dB of image rejection
     - high
     - budget 0.5% of duty for 1 degree; clock pairs and LO2's coupling sized for 5 mV of offset
     - make iq-duty (the iq bench at tt, drawn cores extracted, 2026-12-25): 0.5% of duty costs 0.21 degrees each way (Q leads by 89.79 / 90.21 degrees), under the 1 degree; the clock pairs at W=64 L=0.3 (offset sigma ~1.3 mV) with 1.15 pF couplers. The mismatch run (row iq_image_rejection, 20 samples at tt, CI of 8b985c0): the LO's quadrature at the quad gates 0.40 degrees sigma (0.98 with the first cut's clock pairs). Done; the row itself misses, from the channels' mismatch (docs/failures.md 78), pending
   * - I2
     - with LO2 absent a CML divide-by-2 can run free near 2.4 GHz and give the self-test its IF
     - a part with no LO reads PASS
     - high
     - lo_detect, powered while ``ten``, whose lo_ok the sequencer ANDs into PASS
     - lo_detect (src/lo_detect.sp) and the sequencer's pair form, whose PASS needs lo_ok high at the end of all five steps. lo_detect's block bench, with the real divider running free on its pins (schematic, 2026-12-25, the circuit of 0d70261): lo_ok low with LO2 absent or the pins open and at 0.2 Vpp, high at 0.3 and 0.6 Vpp, at every corner (trip 0.230 to 0.267 Vpp) and at the six crossings of the pair's block benches (0.222 to 0.276). The pair's logic bench (row iq_logic_bench, CI): both channels converting with lo_ok low, or low in the tone-off or the last step only, read PASS = 0; the planted fault that drops lo_ok from the rule fails it (CI). make iq-records (both cores extracted, the tree of 9118598): the pair's bist with LO2 absent at ss_hot and ff_cold is flagged, SIG 00000 00000 (there the divider runs free away from the tone or not at all, so the IF flags it too; the records do not log lo_ok). Open: under mismatch lo_detect reads high at 0.2 Vpp in 3 of 8 samples at tt (docs/failures.md 84), pending as lo_detect_mismatch. Done at the corners
   * - I3
     - a bist of the pair costs 22 to 33 core-minutes; eight of them break CI's time
     - both configurations' CI passes 44 minutes on 8 cores
     - high
     - the pair's rows in CI cost at most 45 core-minutes, measured; the other corners are make records
     - the pair's rows in CI are the iq bench at the four corners and its 20 samples at tt, the planted phase fault at the four corners, the pair's bist at ss_hot alone (iq_signature_pass) and its logic rows (the bench, and the flow on two threads); the other corners, the tone 10 dB lower, LO2 absent, IBIAS absent, power-up and a bridge in one channel are make iq-records. The bist was cut by a sine LO2 and KLU (17.4 to 20.4 core-minutes at ss_hot with the trapezoid and Sparse, outside CI), and the flow from 6.1 to 1.9 core-minutes by two threads (docs/failures.md 87); the configurations run at once on shared cores (docs/failures.md 88). CI of 0a1bd33 (2026-12-25, green): bielt_iq 2628 s and 50.6 core-minutes with 3 cores, the whole CI 47 min 14 s and 208.1 core-minutes on 8 cores, with the host stealing 15 to 46% of the machine's CPU; over the 30 minutes, within the 220 core-minutes. The CI of f73e7ca (green): 43 min 21 s and 215.3 core-minutes, bielt_iq 2479 s and 56.7; the self-test's rows about 21 core-minutes (the bist about 19, the flow 2.08, the logic 0.02). Open: the 30 minutes and the self-test's 20 core-minutes, both pending
   * - I4
     - a CML buffer's near-sine LO commutates less than the single channel's trapezoid
     - 0.7 to 1.0 dB of gain lost, 8.4 to 8.7 dB at the fast, hot, low-supply crossing
     - medium
     - the LO at the gates set by its fundamental: at least that of a 0.77 Vpp sine at every corner and crossing
     - make iq-crossings (the iq bench, drawn cores extracted, 2026-12-25): the LO at the gates 0.393 V at least (ff devices, high resistors, 1.62 V, 125 C) against the 0.385 V of a 0.77 Vpp sine, and each channel's gain 9.53 dB at least (fast devices, low resistors, 1.62 V, 125 C); at the corners 0.398 to 0.813 V (CI of 8b985c0). The buffers work past their output pole, so their tails (30 units of a VDD/R unit) were raised to 2.95 mA together against the plan's 2.5 (docs/failures.md 71). Done
   * - I5
     - one 100 uA IBIAS into two tail_mirrors gives each 50 uA
     - every tail at 0.65 mA, about -2.2 dB of gain, and the self-test fails at the fast, hot, low-supply crossing
     - medium
     - iq_bias: one reference, a 100 uA copy into each channel's tail_mirror and the divider's and buffers' tails
     - the iq bench prints each channel's two tails: 2.551 to 2.641 mA a channel at the corners and crossings (the single channel's 13 x 100 uA a side), gain 12.34 to 15.08 dB at the corners (CI of 8b985c0) and 9.53 dB at least at the crossings. Done

