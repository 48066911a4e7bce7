# Review table

Every finding of the design review of the plan (D1–D11) and every case of the second
review (R1–R3), with the test or run that shows it and its status. "CI" means the test
or bench runs in `.ci/run`; "recorded" means a run made outside CI whose figures are in
docs/. All circuit figures are from the schematic (nothing is drawn yet) and name the
run that made them.

| id | finding | what the project has | test or run | status |
|---|---|---|---|---|
| D1 | IM2 and IM3 share the 4 MHz bin, IM3 and HD2 the 16 MHz bin | iip3 and iip2 run as a pair, the second with the 2.408 GHz tone inverted; meas/twotone.py separates the bins from the complex pair and checks that the pair is one circuit (12 MHz tone within 0.1 dB) | tests/test_twotone.py (IM2 and IM3 in one bin, known answers; HD2 and IM3 at 16 MHz); benches iip3, iip2 (CI) | done |
| D2 | a DC-coupled rectifier reads the IF offset as signal | rectifier inputs MIM-coupled (8.2 pF), biased from a res_high_po divider only while `ten`; high-pass 2.0–3.9 MHz over the corners | benches/blocks/rectifier_offset.sp (±30 and ±45 mV IF offset, before and at `ten`'s rise; tt, docs/blocks.md); `make records`: bist with the LO stopped, tt: SIG 00000, flagged | done |
| D3 | the threshold divider on the filtered `ref`, and kickback on it | threshold from a replica path on a DC divider; both comparator inputs through equal 30 kΩ / 1 pF sources and equal MIM | benches/blocks/comparator.sp through the real RC impedances (offset, hysteresis, kickback), at every corner and 5 seeds for the first comparator and at tt for the present one (docs/blocks.md); the kickback's effect on the threshold is inside thr_mm (R1) | done; listed misses of the present comparator's bench in docs/blocks.md |
| D4 | the self-test window did not hold (detector law) | threshold referred to the tone through the replica; window budgeted in dB of tone; threshold 5 dB of tone below the typical −3 dB step | benches/blocks/rectifier_law.sp, 10–200 mV at every corner (docs/blocks.md); thr_mm mismatch row (R1, CI); docs/selftest.md: the margins by corner | done |
| D5 | the RF source left on the RF pins in the loopback benches | atten, bist and bist_low run with RFP/RFN open | benches atten, bist, bist_low (CI); `make records`: bist_low with the RF pins terminated in 100 Ω differential, tt: SIG 00000, flagged | done |
| D6 | a dead mixer passed; an unresolved latch held its last bit | tone-off step first (b_off must be 0); SIG of five bits; the comparator's SR latch is cleared at the start of each evaluation and held 0 while `ten` is low; a bias-absent clamp in the rectifier pulls `out` to VSS when vbn is missing | logic bench cases "stuck detector", "gain loss", tone-off (CI); comparator bench clear case (recorded, docs/blocks.md); `make records`: bist with the LO stopped (SIG 00000, flagged) and with IBIAS absent (first SIG 01111 and PASS: a failure, docs/failures.md 16; run again with the clamp, see docs/blocks.md) | fixed in the circuit; see the record |
| D7 | the isolation switch had no place; a 0.5 pF coupler cost 6 dB | VSS-referenced pi sections, nfet_01v8 isolation switch, 10 kΩ hold to VSS, 3.2 pF MIM coupler (bottom plate on the switch side) | atten bench at every corner (CI); attenuator block bench: 58.6 fF on each RF pin with tone low at tt (budget 150 fF); benches/blocks/port_load.sp: port voltage with the hardware present and off against removed, −0.044 to −0.056 dB over the four corners (budget 0.2 dB) | done |
| D8 | headroom at the ss corners | RL drop budgeted at the worst resistor corner, VRF from a Gm and tail replica, LVT followers in an isolated p-well with body tied to source | conv prints each stacked device's least VDS − VDSAT over the window with the LO and RF running (mt_*, CI at every corner): least 0.055 V (tail cascode, ss_cold), 0.072 V (follower sink, ss_hot), 0.073 V (tail bottom, ff_cold); quad 0.164 V and Gm 0.175 V at ss_hot | done at the corners (≥ 50 mV everywhere); the crossings not run yet (pending: crossings) |
| D9 | a 70% bleed amplifies current errors into the IF DC | bleed ≈ 68% of the Gm current from a cascoded PMOS mirror of an NMOS tail replica | iip2 prints the IF common mode on each of its 20 mismatch samples (CI): quad drains 1.242–1.381 V, pins 0.605–0.738 V at tt | bench done; at the crossings not run yet |
| D10 | the noise budget failed | Rdeg/2 = 50 Ω, RL 1.1 kΩ, degenerated bleed | noise bench (stretch row; CI): 16.69 dB at tt against 14; shares of the output noise: Gilbert cell 53 % (Rdeg and the Gm pair lead), tail mirror 27 % (the split tails), rectifier, off, 15 %, source 2.6 % | missed (stretch), on the pending list (noise_figure_stretch) |
| D11 | asynchronous inputs and stale state in the sequencer | two-flop TEST_EN synchroniser; reset asserted asynchronously (RST_N low or TEST_EN low) and released synchronously; `ten` = TEST_EN and the run state; results cleared at TEST_EN's fall and at each start; abort on TEST_EN low; comparator clocked on CLK's rise and sampled on its fall; every deck drives RST_N low from t = 0 | rtl/sequencer_tb.sv: TEST_EN just before and just after an edge, power-up with RST_N high, mid-run abort, RST_N abort, run after RST_N release (CI, logic bench) | done |
| R1 | the self-test threshold is never run with mismatch | a fixed-seed mismatch run of rectifier, replica and comparator together at tt; each sample's threshold in dB of tone against ±1 dB | benches/thr_mm.sp, row selftest_threshold_mismatch in signoff/bielt.toml (20 samples, CI): first 1.59 dB worst; after four attempts (docs/failures.md 15, 18, 20) 0.745 dB worst, σ 0.36 dB | fixed |
| R2 | the Verilog-A model's a2·v² term is commutated and gives no IM2 at the IF | the model is not built yet; model/README.md states the uncommutated second-order term at the IF, sized from IIP2, with IIP2 and offset taken from the mismatch run and checked by a two-tone run of the model | pending (model, model_iip2_term) | not built yet |
| R3 | CLK stopped as TEST_EN falls leaves the old PASS, and the next test never runs | TEST_EN low asserts the sequencer's asynchronous reset, released synchronously | logic bench cases "stopped clock: ..." (four checks) and "stopped mid-run: test hardware off" (CI) | fixed |
