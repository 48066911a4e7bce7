# Bielt's behavioural model

`model/bielt_mixer.va` (OpenVAF, compiled by `make model` to `build/model/bielt_mixer.osdi`)
is the mixer path (tail_mirror, gilbert_cell, if_buffer) as its equations, for the records
too long for the transistors. `model/bench.py` is its bench (`model`): at the corner that
signoff gives it, it fits the model from short block runs of the transistors, then runs the
model and the transistors' mixer path under the same stimuli. `model/fit.py` holds the
arithmetic; `tests/test_model.py` its known answers.

## Equations

All differential: v = V(rfp) - V(rfn), v_lo = V(lop) - V(lon), currents the p side's less
the n side's, v_x the IF voltage across the quad's drains.

    i_rf  = a1 v + a2 v^2 + a3 v^3                  the degenerated Gm pair
    i_if  = i_rf * tanh(v_lo / v_sw)                 commutated by the LO
          + b2 v^2                                   uncommutated second-order term
    v_x   = rl i_if / (1 + s rl c_if)                the loads and the IF filter
    V(ifp) - V(ifn) = a_sf f(v_x) + v_if_os          the followers, and the IF offset
    (V(ifp) + V(ifn)) / 2 = v_if_cm
    f(v)  = v_c tanh(v / v_c), v_c = (-3 c3)^(-1/2)  for c3 < 0 (a compression)
          = v + c3 v^3                               for c3 >= 0

- The RF port is its termination, r_in / 2 = 50 ohm from each pin to vss, so the bench's
  source sees a 100 ohm differential port. The LO pins take no current. The IF pins are
  ideal sources (the followers' ~1/gm into the pins' 2.5 pF is a pole near 0.6 GHz).
- f is the third-order distortion made past the Gm pair, in the quad, the loads and the
  followers; its Taylor series is v + c3 v^3. The IP's IM3 is mostly there: the Gm pair's
  a1 and a3 alone give an IIP3 of +5.0 to +7.6 dBm over the corners, the mixer path -1.1
  to -1.9 dBm. With both, each tone giving v_x = rl (2/pi) k_sw a1 A well below the IF pole,
  the set IIP3 is A_iip3^2 = (4/3) |a1 / a3_total| at the port, with

      a3_total = a3 + c3 (rl (2/pi) k_sw)^2 a1^3

- b2 is sized from the parameter iip2_dbm. Two equal tones of peak A at the port give an
  IM2 of b2 A^2 at f2 - f1 and IF tones of a1 A (2/pi) k_sw, equal at the intercept's peak
  A_iip2 = (2 * 100 ohm * 1 mW * 10^(IIP2/10))^(1/2):

      b2 = a1 (2/pi) k_sw / A_iip2

  (k_sw is the commutation's share of a hard switch, below). Without b2 the model's IIP2
  is near infinite: a2 v^2 is commutated by the balanced tanh to the LO's sidebands, where
  the IF pole removes it. The offset is added past f, so that b2 alone makes the model's
  IM2 (in the transistors the offset's share through the compression is part of the IIP2
  measured, which b2 carries).
- The .va's defaults of iip2_dbm (+300 dBm) and v_if_os (0) leave no IM2 and no offset; the
  bench always gives both.
- Smooth functions only: OpenVAF compiles cross, timer, transition, idtmod and absdelay,
  but ngspice runs them wrongly.

## The fit (model/bench.py)

Each run includes signoff's header (models, corner, temperature, vdd) and netlist (the drawn
gilbert_core extracted, tail_mirror and if_buffer), and src/gilbert_cell.sp. Two ngspice run
at a time (a pool of two): the fit's chain k, g, c in one, the transistors' runs in the other.

- **k, commutation and load** (`fit_k/`): benches/core.sp's circuit with its RF source at
  0 V and the real LO running, and three small floating currents: 50 uA at 2.45 GHz into
  csp and out of csn, and 10 uA each at 25 and 75 MHz into the quad's drains. Over 30-70 ns
  (after five time constants of the LO couplers): the 25 and 75 MHz voltages across the
  drains give the admittance y = 1/(2 rl) + j w c_if / 2 (rl from 25 MHz, c_if from
  75 MHz); the 25 MHz at the IF pins over the drains gives a_sf; the 50 MHz IF of the csp
  current, through that load, gives k_sw = i_if / ((2/pi) 2 i_inj); and v_sw is the value
  whose tanh over conv's LO at the model's pins (+-0.3 V, 50 ps edges) has that share of a
  hard switch's fundamental. The IF pins' mean gives v_if_cm.
- **g, the Gm pair** (`fit_g/`): the core with its quad off (gates at 0 V, drains at vdd),
  its split tails and VRF from a tail_mirror fed as core.sp feeds it, its drains held at
  circuit k's csp and csn; a DC sweep of the differential gate voltage about VRF over
  +-0.15 V in 5 mV steps, a polynomial of degree 7 through the differential drain current,
  whose first terms are a1, a2, a3. An AC point at 2.405 GHz gives the slope at the RF, to
  which the polynomial is scaled (a2/a1 and a3/a1 stay the DC sweep's).
- **c, the IF's odd term** (`fit_c/`): circuit k again without its probes, and two floating
  currents into csp and out of csn at 2.408 and 2.412 GHz, each of a1 times the port's
  peak at -30 dBm (half of that a source, since i_rf is twice a floating source's), in a
  pair of runs with the 2.408 GHz current inverted; 0.05-0.3 us as the two-tone benches.
  The IF pins' complex bins give c3 = (4/3) a_sf^2 IM3 / (F1^2 F2*) (the worse side;
  model.fit.cubic): a cubic ahead of the followers' gain, its sign from the IM3's phase
  against the tones'. The same pair at -20 dBm a tone is run too: its c3 is printed
  (c3_at_20dbm_v2) and its IF swing is the top of the range the sweep calls fitted.
- **the mismatch set** (`sample1/` .. `sample6/`): the mixer path under the iip2 bench's
  pair (-25 dBm a tone), each with signoff's header for the corner but the kit's mismatch
  switch on (`.param MC_MM_SWITCH=1`) and ngspice's seed set (`.option seed=S`, S = 1..6):
  what signoff gives a row's sample S, since the kit's `_mm` sections differ from the
  plain ones in that switch alone. Each sample's IIP2 (meas.twotone) and IF offset (the
  IF pins' differential mean over the window of the pair's first run); the sample of
  least IIP2 gives iip2_dbm and v_if_os (model.fit.worst). Six seeds: a pair is about
  10 s, and six keep the bench near 100 CPU seconds a corner; the worst of six sits near
  the 86th percentile of IIP2 over mismatch, the iip2 row's worst of 20 near the 95th.

Then, at the fitted parameters, the model in core.sp's circuit (the mixer path's
subcircuits, IBIAS's source, VDD and the VBN wire taken out; every source and load of the
RF, LO and IF pins kept) under conv's tone, and in two-tone pairs as the iip3 bench (-30 dBm
a tone) and the iip2 bench (-25 dBm); beside it, the transistors' mixer path (core.sp as it
stands) under conv's tone and under the iip3 bench's pair (no mismatch). meas.conv and
meas.twotone measure both alike.

## What each row compares

| row | figure | compares |
|---|---|---|
| model_gain (locked) | model.gain_error_db | the model's conversion gain under conv's tone against the mixer path's, same stimulus |
| model_iip3_error | model.iip3_error_db | the model's two-tone IIP3 against the mixer path's, both under the iip3 bench's pair (2.408 and 2.412 GHz, -30 dBm available a tone from 100 ohm, LO 2.4 GHz, the pair with 2.408 GHz inverted); the model's c3 and a3 come from circuits c and g, not from this pair |
| model_iip2_error | model.iip2_error_db | the model's two-tone IIP2 under the iip2 bench's pair against the worst of the six samples' IIP2 (the value it was given): a check of b2, the commutation and the offset's placement at each corner's fit |

Also printed: gain_db, model_gain_db, iip3_ip_dbm, iip3_model_dbm, iip2_model_dbm, the
fitted parameters (a1_dc_ms, a1_ms, a2_ma_v2, a3_ma_v3, k_sw, v_sw_mv, rl_ohm, c_if_pf,
if_pole_mhz, a_sf, if_cm_v, c3_v2, iip2_set_dbm, if_os_mv), gain_eq_db = 20 log10((2/pi) a1
rl k_sw a_sf), iip3_gm_dbm (a1 and a3 alone) and iip3_set_dbm (with c3), c3 at both stage
levels, each sample's IIP2 and the worst one's seed, run_s and cpu_s (this process and its
ngspice). The bench exits 1 when a run fails, ngspice prints an error, a figure is missing
or the header lacks the mismatch switch; it writes only in its run folder and reads no
other bench's results.

## Results

`signoff sim signoff/bielt.toml model --corner C` on this machine, one corner at a time
(2026-12-25): gilbert_core extracted (Magic, capacitance only, fingers joined), tail_mirror
and if_buffer on their schematics.

| corner | a1 RF (mS) | a3 (mA/V^3) | c3 at -30 / -20 dBm (1/V^2) | IIP3 Gm alone / set (dBm) | IIP3 transistors / model (dBm) | iip3 error (dB) | IIP2 worst of 6 (dBm), seed | IF offset (mV) | iip2 error (dB) | gain error (dB) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9.75 | -14.2 | -0.377 / -0.431 | +6.59 / -0.89 | -1.11 / -0.85 | 0.26 | +47.58, 4 | -9.41 | 0.21 | 0.19 | 107 |
| ss_hot | 8.40 | -9.65 | -0.550 / -0.646 | +7.63 / -1.33 | -1.91 / -1.28 | 0.63 | +32.85, 4 | -9.98 | 0.22 | 0.28 | 92 |
| ss_cold | 9.93 | -11.8 | -0.290 / -0.389 | +7.48 / -1.11 | -1.58 / -1.06 | 0.52 | +33.85, 4 | -10.52 | 0.21 | 0.17 | 101 |
| ff_cold | 11.65 | -24.6 | -0.378 / -0.453 | +5.00 / -1.61 | -1.69 / -1.57 | 0.12 | +54.57, 4 | -8.57 | 0.21 | 0.21 | 106 |

CPU is user plus system of `signoff sim` (GNU time), against 10.5 s at tt before the IIP3
and IIP2 fits were added (the other corners were not timed then; taking 10.5 s each, about
6.1 core-minutes more for CI's four corners). Seed 4 is the
worst sample at every corner. The mixer path's samples are not the iip2 row's: that row
runs the whole IP, whose worst of 20 at tt was +39.05 dBm.

`make two-tone` (tt, 2026-12-25; the mixer path as seed 4, 169 CPU s in the bench) and
`make model-sweep` (the model alone, -40 to -10 dBm in 2.5 dB steps): the model's IIP3 is
-0.86 to -0.81 dBm from -40 to -25 dBm a tone, the transistors' -0.89 to -1.13 dBm; at
-20 dBm -0.70 against -1.37 dBm. From -17.5 dBm the sweep marks points extrapolated (the IF
swing beyond circuit c's -20 dBm pair; from -15 dBm also the port's two-tone peak beyond the
Gm pair's +-0.15 V); there the transistors compress further (their c3 grows with level, as
circuit c's does) while the tanh's fifth-order term raises the model's IIP3.

## What the model does not hold

- The model's IIP3 reads 0.12 to 0.63 dB above the transistors' at every corner, most at
  the slow corners. Circuit c drives csp/csn with a differential current only; a likely
  cause, not tested, is the Gm pair's common-mode second-order current (at f2 - f1 and near
  2 f_RF), which the real pair feeds the quad and which can mix with the RF current there
  to IM3.
- The model reads 0.17 to 0.28 dB below the transistors' gain at every corner. At tt the
  fitted a_sf agrees with the follower's gain in conv's own run within 0.002 dB, and the
  same deficit appears with the RF driven at 2.45 GHz into a 50 MHz IF (circuit k with its
  RF on, against a1 k_sw and the fitted load), so it lies between the port and the quad's
  drains. A likely cause, not tested: the pair's fit holds its drains at DC, while in the
  mixer csp/csn ripple at twice the LO.
- c3 is the IF's small-signal cubic at -30 dBm a tone; f's higher terms (the tanh's) are
  not fitted, and the transistors' compression above -20 dBm a tone is stronger than f's.
- iip2_dbm is the worst of six samples, not of the iip2 row's twenty, and of the mixer path
  alone; model_iip2_error checks the model against that sample, not the IP's IIP2 row.
- v_sw is an effective figure: k_sw holds both the quad's soft switching and the loss of
  the RF current at csp/csn (the ~0.23 pF there), so the model's gain against LO amplitude
  is not the transistors'.
- rl is the load with the quad switching (888 ohm at tt against RL's 1.1 kohm): the quad's
  devices across the drains shunt it. An AC run with the LO static read about 690 ohm, since
  the balanced quad then joins the two drains through two devices; so the load is taken with
  the LO running.
