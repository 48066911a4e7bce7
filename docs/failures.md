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
