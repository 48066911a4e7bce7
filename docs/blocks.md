# Block bench records

The block benches (benches/blocks/, run by `make blocks` at tt and `make corners` at
the four corners, or one by one with tools/spicerun) lie outside signoff's rows. Each
figure below names the deck and the corner that made it; all are from the schematic.
Runs not listed were not made.

## gilbert_core, gilbert_cell, tail_mirror (conv_cell.sp)

The mixer chain alone (tail_mirror, gilbert_cell, if_buffer) on the IP's pin drive.

| corner | gain (dB) | supply (mA) | least VDS − VDSAT (V) | IF DC at the pins (V) |
|---|---|---|---|---|
| tt | 12.52 | 3.95 | — | 0.706 |
| ss_hot | 11.53 | 3.88 | — | 0.457 |
| ss_cold | 13.79 | 3.77 | 0.052 (tail cascode) | 0.373 |
| ff_cold | 13.10 | 4.09 | — | 0.940 |

These rows come from conv_cell.sp runs (tools/spicerun, each corner) made when the
mixer chain was first sized, before the self-test blocks were finished; they were not
run again on the present design. The whole-IP figures at every corner, which supersede
them, are in the README (the CI run's conv and iip3).

## attenuator (attenuator.sp, port_load.sp)

attenuator.sp at tt, a −25 dBm tone into the attenuator on the port's test-mode load:
port amplitude at 0 dB 16.6 mV peak differential (insertion loss 3.56 dB); step errors
−0.015, +0.043, −0.089 dB for −3, −6, −9 dB (transient DFT; AC agrees within 0.002 dB);
with tone low, 58.6 fF on each RF pin (budget 150 fF) and no DC current.

port_load.sp (D7): the RF port's voltage from a fixed 100 Ω source with the test
hardware present and off, against the mixer chain alone, at 2.405 GHz:

| corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| port with − port without (dB) | −0.050 | −0.056 | −0.054 | −0.044 |

Within the 0.2 dB of the review at every corner.

## rectifier (rectifier_law.sp, rectifier_offset.sp)

rectifier_law.sp (D4): the rectifier on a 20 MHz differential sine through 100 Ω a
side at 0.7 V DC, the amplitude read at its pins; out and thr averaged over 300–500 ns.
Runs: tools/spicerun benches/blocks/rectifier_law.sp at each corner (this design:
pair 256/1, followers 64/1, 8.2 pF input MIMs, Rr 106 Ω).

| corner | threshold at the pins (mV) | against 26.1 mV (dB) | out − thr at 0 / 15 / 26 / 50 / 100 / 200 mV (mV) | supply, ten high / low (µA) | high-pass (MHz) |
|---|---|---|---|---|---|
| tt | 26.12 | +0.007 | −20.9 / −13.1 / −0.6 / +32.1 / +93.7 / +160.9 | 236 / 0.001 | 2.86 |
| ss_hot | 26.15 | +0.016 | −15.9 / −10.3 / −0.5 / +28.1 / +88.6 / +168.3 | 223 / 0.023 | 2.10 |
| ss_cold | 27.15 | +0.342 | −36.4 / −22.4 / −2.8 / +42.6 / +121.3 / +195.9 | 246 / 0.00004 | 2.01 |
| ff_cold | 26.69 | +0.195 | −22.8 / −14.4 / −1.4 / +30.8 / +88.2 / +143.8 | 253 / 0.0003 | 3.88 |

The law: out − thr grows by about
1.3 mV per mV near the threshold at tt (3.5 mV per dB of tone) and is near linear above
50 mV: a mean detector. Input capacitance each side: 473 fF with ten low at 5 MHz (tt),
1.47 pF with ten high at 20 MHz. out reaches 1.27 V at 200 mV at ff_cold.

rectifier_offset.sp (D2), tt: a 30 or 45 mV IF offset present before `ten` rises moves
out − thr by under 0.0001 mV (the MIM blocks it); an offset stepping in with `ten`
moves the threshold by 0.09–0.22 dB of tone 240 ns after `ten`, and by nothing once
settled (after about 1 µs). Starting up: at the threshold tone out − thr is 6.3 mV low
240 ns after `ten` (the divider charges the 2 × 10 pF of the replica's inputs), 0.3 mV
at 700 ns; this errs towards 0 in the tone-off step and is settled before the −3 and
−6 dB steps are read.

thr_mm.sp (R1; the row selftest_threshold_mismatch): 20 fixed seeds at tt, worst
−0.888 dB (seed 13), mean −0.068 dB, σ 0.52 dB; without mismatch +0.024 dB. Of the σ,
the comparator's offset (σ 1.60 mV through the 30 kΩ / 1 pF sources, worst +3.41 mV)
takes 0.42 dB: a fit over the seeds gives 1.04 × ΔVt of its input pair plus 0.14 × ΔVt
of its cross-coupled NMOS. Runs: tools/spicerun benches/thr_mm.sp --seed 1..20 at tt.

## comparator (comparator.sp)

comparator.sp (D3, D6): the comparator with both inputs through the rectifier's
output shape (two sections of 15 kΩ and 1 pF each), a second comparator held off on a
copy of each filter as the undisturbed reference (kickback = the difference), 50 MHz
CLK through a kit buffer, ten from a kit buffer. At each common mode: offset and
hysteresis from a coarse ramp and a fine ramp up and down (0.06 mV an evaluation),
then holds about the offset (±2 mV and exactly at it) for timing, clear and kickback,
then absolute ±2 mV holds. The clear check: in every evaluation the output as the
sequencer samples it equals that evaluation's own StrongARM decision, and an
unresolved decision reads 0. Run: tools/spicerun benches/blocks/comparator.sp at each
corner and at tt with --seed 1..5 (about 4 minutes a run at tt); reltol 1e-4.
Figures at 0.6 / 0.9 / 1.2 V common mode:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| offset (mV) | 0.02 / 0.02 / 0.00 | 0.00 / 0.01 / 0.02 | −0.02 / 0.00 / 0.04 | −0.02 / −0.01 / 0.02 |
| hysteresis (mV) | −0.65 / −0.53 / −0.59 | −0.72 / −0.72 / −0.72 | −0.95 / −0.54 / −0.47 | −0.77 / −0.41 / −0.47 |
| CLK to out valid for a 1 (ns) | 1.64 / 0.99 / 1.00 | 1.94 / 1.48 / 1.50 | 3.22 / 1.47 / 1.56 | 1.49 / 0.69 / 0.68 |
| CLK to out falling, 0 after 1 (ns) | 0.30 | 0.45 | 0.47 | 0.22 |
| supply, ten high at 50 MHz (µA) | 28.6 / 42.6 / 57.4 | 30.1 / 43.8 / 58.5 | 23.3 / 37.7 / 52.8 | 28.0 / 42.2 / 57.0 |
| supply, ten low, DC (nA) | 0.07 | 1.8–1.9 | 0.05 | 0.10 |
| kickback peak on each input (mV, common mode) | 45 / 93 / 146 | 49 / 94 / 147 | 32 / 78 / 134 | 43 / 94 / 148 |
| left on each input at the next evaluation (mV) | 37 / 73 / 113 | 42 / 78 / 119 | 27 / 65 / 107 | 35 / 72 / 112 |
| differential kickback peak, out − thr (mV) | 12.5 / 12.8 / 10.2 | 11.1 / 12.7 / 6.8 | 9.8 / 9.4 / 4.9 | 13.0 / 12.4 / 12.0 |
| differential left, after a 1 / after a 0 (mV) | ∓0.29 / ∓0.18 / ∓0.19 | ∓0.29 / ∓0.28 / ∓0.23 | ∓0.48 / ∓0.20 / ∓0.15 | ∓0.34 / ∓0.13 / ∓0.14 |

The decisions at ±2 mV, the clear (no mismatch, 2–4 changes from 1 to 0 at each common
mode, none unresolved) and the ramps pass at every corner. With ten low the output's
largest glitch is 2.4–5.4 mV and the current averaged over toggling clocks 6–8 nA.
The hysteresis is negative: the differential charge a decision leaves favours the
opposite decision. The common-mode kickback is large but equal on both inputs (D3);
only its differential part (≤ 0.5 mV, about 0.15 dB of tone) enters the budget.
Clock to out at ss_cold, 0.6 V: 3.2 ns, against about 2 ns planned; the sequencer
samples at the falling edge, 10 ns after the rise.

Offset over seeds 1..5 at tt (mV at 0.6 / 0.9 / 1.2 V): 1.31 / 1.28 / 1.41;
0.70 / 0.02 / −1.26; −1.36 / −1.09 / −0.38; 0.95 / 1.91 / 4.10; 0.50 / 0.20 / −0.53;
rms 1.02 / 1.14 / 2.04. Seed 4 at 1.2 V reads 0 at +2 mV (its offset is 4.1 mV; the
bench counts it as abs_decision_failures, a listed miss). By a sensitivity run (one
10 mV threshold shift a device, in a copy of the comparator), the share of each
device's threshold error that reaches the input is 1.00 for the input pair, 0.048 /
0.138 / 0.336 for the cross-coupled NMOS M3/M4 (W=4 L=0.3), 0.006–0.018 for the x/y
precharge switches and about 0 for the rest: at high common mode x and y collapse
within 0.3 ns and M3/M4 decide. Not yet done: M3/M4 larger (W=16 L=0.6 would bring
their share at 1.2 V to about 0.5 mV) — the offset is the largest part of the
threshold's mismatch spread (thr_mm).

The figures above are of the first comparator (input pair W=72 L=1, cross-coupled NMOS
W=4 L=0.3). The comparator now in src/ has a pair of W=144 L=2 and cross-coupled
devices of W=16 (NMOS L=0.6, PMOS L=0.3), for the threshold's mismatch (docs/failures.md
20). Its bench at tt (tools/spicerun benches/blocks/comparator.sp, one run, not yet at
the other corners or seeds), at 0.6 / 0.9 / 1.2 V:

| figure | tt |
|---|---|
| offset, nominal (mV) | −1.86 / −0.24 / −0.84 |
| hysteresis (mV) | −2.92 / −2.73 / −2.43 |
| decisions at ±2 mV | right at every common mode |
| clear check | passes (one unresolved evaluation at 0.6 V, read 0) |
| CLK to out valid for a 1 (ns) | 3.29 / 1.76 / (measure failed) |
| supply, ten high at 50 MHz (µA) | 65 / 106 / 148 |
| at ss_hot: offset / hysteresis / CLK to out (mV, mV, ns) | −1.85, −1.64, −1.18 / −2.5, −2.2, −2.9 / 3.6, 2.5, 2.5 |
| at ss_cold: offset / unresolved evaluations / CLK to out | −2.16, −0.27, −0.25 mV / 11, 0, 2 / 6.6, 4.3, 4.9 ns |
| at ff_cold: offset / CLK to out | −2.54, −0.01, −0.14 mV / (failed), 1.21, 1.20 ns |
| common-mode kickback peak (mV) | 91 / 211 / 358 |
| differential kickback peak (mV) | 28.1 / 25.3 / 22.3 |
| differential left after a 1 / after a 0 (mV) | 0.72, 2.77 / −0.83, 1.51 / −0.86, 1.94 |

Listed misses: at ss_cold and 0.6 V common mode, 11 evaluations did not resolve (read
0) and CLK to out is 6.6 ns against the 10 ns to the sampling edge; out and thr sit at
0.64–0.68 V there, so this is the self-test's weakest point (bist passes there in CI);
the decisions at ±2 mV miss at ff_cold 0.6 V and ss_hot 1.2 V (offsets over 2 mV). At
tt, the bench's ramp_ok reads 0 at 0.6 and 0.9 V and mrg_ok at
0.6 and 1.2 V (the fine ramps' flip points lie farther apart than the checks allow, with
the larger hysteresis), and the clock-to-out measure at 1.2 V fails (8 error lines in
the log). The threshold's mismatch row (thr_mm) and the bist benches judge the
comparator in its place.

## Whole-IP records (make records)

Benches of CI changed by one stated substitution (the Makefile's records target writes
them to build/records/ and says so in their first line), run with tools/spicerun on
commit 8aab0f0's circuit; SIG = {b_off, b0, b1, b2, b3}:

| record | corner | SIG | verdict | what it shows |
|---|---|---|---|---|
| bist with the LO stopped | tt | 00000 | flagged | D2, D6: no LO, no IF, every step 0 |
| bist with IBIAS absent | tt | 00000 | flagged | D6: with the bias-absent clamp (before it: 01111 and PASS, docs/failures.md 16) |
| bist_low with the RF pins terminated in 100 Ω | tt | 00000 | flagged | D5: the other extreme of the port's load |
| bist from power-up (every node at 0 V, TEST_EN 1 µs later) | tt | 01110 | PASS, DONE at 2.25 µs | start-up from 0 V |
| bist from power-up | ss_hot | 11110 | FAIL (b_off read 1) | a miss: docs/failures.md 21; on the pending list |
