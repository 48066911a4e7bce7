# Bielt's behavioural model

`model/bielt_mixer.va` (OpenVAF, compiled by `make model` to `build/model/bielt_mixer.osdi`)
is the mixer path (tail_mirror, gilbert_cell, if_buffer) as its equations, for the records
too long for the transistors. `model/bench.py` is its bench (`model`): at the corner that
signoff gives it, it fits the model from short block runs of the transistors and compares
the model's conversion gain with the transistors' under conv's stimulus (the `model_gain`
row). `model/fit.py` holds the arithmetic; `tests/test_model.py` its known answers.

## Equations

All differential: v = V(rfp) - V(rfn), v_lo = V(lop) - V(lon), currents the p side's less
the n side's, v_x the IF voltage across the quad's drains.

    i_rf  = a1 v + a2 v^2 + a3 v^3                  the degenerated Gm pair
    i_if  = i_rf * tanh(v_lo / v_sw)                 commutated by the LO
          + b2 v^2                                   uncommutated second-order term
          + i_os                                     IF offset, i_os = v_if_os / (a_sf rl)
    v_x   = rl i_if / (1 + s rl c_if)                the loads and the IF filter
    V(ifp) - V(ifn) = a_sf v_x,  (V(ifp) + V(ifn)) / 2 = v_if_cm      the followers

- The RF port is its termination, r_in / 2 = 50 ohm from each pin to vss, so the bench's
  source sees a 100 ohm differential port. The LO pins take no current. The IF pins are
  ideal sources (the followers' ~1/gm into the pins' 2.5 pF is a pole near 0.6 GHz).
- b2 is sized from the parameter iip2_dbm. Two equal tones of peak A at the port give an
  IM2 of b2 A^2 at f2 - f1 and IF tones of a1 A (2/pi) k_sw, equal at the intercept's peak
  A_iip2 = (2 * 100 ohm * 1 mW * 10^(IIP2/10))^(1/2):

      b2 = a1 (2/pi) k_sw / A_iip2

  (k_sw is the commutation's share of a hard switch, below). Without b2 the model's IIP2
  is near infinite: a2 v^2 is commutated by the balanced tanh to the LO's sidebands, where
  the IF pole removes it.
- The set IIP3 follows from a1 and a3: A_iip3^2 = (4/3) |a1 / a3| at the port.
- iip2_dbm = +39.05 dBm and v_if_os = -11.85 mV: the worst of the iip2 row's 20
  fixed-seed mismatch samples at typical (sample 19) and that sample's IF offset, the IF
  pins' differential DC (signoff sim iip2 --samples 20 at tt, the drawn core extracted
  with its fingers joined, 2026-12-24), used at every corner: at the corners the halves
  match and the transistors' own IM2 and offset are near zero (`IIP2_DBM`, `V_IF_OS` in
  model/bench.py).
- Smooth functions only: OpenVAF compiles cross, timer, transition, idtmod and absdelay,
  but ngspice runs them wrongly.

## The fit (model/bench.py)

Each run includes signoff's header (models, corner, temperature, vdd) and netlist (the drawn
gilbert_core extracted, tail_mirror and if_buffer), and src/gilbert_cell.sp. Two ngspice
run at a time: the transistors under conv's stimulus beside the fit's runs in turn.

- **k, commutation and load** (`fit_k/`): benches/core.sp's circuit with its RF source at
  0 V and the real LO running, and three small floating currents: 50 uA at 2.45 GHz into
  csp and out of csn, and 10 uA each at 25 and 75 MHz into the quad's drains. Over 30-70 ns
  (after five time constants of the LO couplers): the 25 and 75 MHz voltages across the
  drains give the admittance y = 1/(2 rl) + j w c_if / 2 (rl from 25 MHz, c_if from
  75 MHz; at tt the two frequencies agree within 1%); the 25 MHz at the IF pins over the drains gives a_sf; the
  50 MHz IF of the csp current, through that load, gives k_sw = i_if / ((2/pi) 2 i_inj); and
  v_sw is the value whose tanh over conv's LO at the model's pins (+-0.3 V, 50 ps edges)
  has that share of a hard switch's fundamental. The IF pins' mean gives v_if_cm.
- **g, the Gm pair** (`fit_g/`): the core with its quad off (gates at 0 V, drains at vdd),
  its split tails and VRF from a tail_mirror fed as core.sp feeds it, its drains held at
  circuit k's csp and csn; a DC sweep of the differential gate voltage about VRF over
  +-0.15 V in 5 mV steps, a polynomial of degree 7 through the differential drain current,
  whose first terms are a1, a2, a3. An AC point at 2.405 GHz gives the slope at the RF, to
  which the polynomial is scaled (a2/a1 and a3/a1 stay the DC sweep's): the tails'
  capacitance at sp/sn shunts Rdeg there, and the RF slope is 0.25 to 0.8 dB above the DC
  one over the corners.

Then the model, with these parameters, in core.sp's circuit (the mixer path's subcircuits,
IBIAS's source, VDD and the VBN wire taken out; every source and load of the RF, LO and IF
pins kept) under conv's tone and tran, and in two-tone pairs as the iip3 bench (-30 dBm a
tone) and the iip2 bench (-25 dBm), the 2.408 GHz tone inverted in each pair's second run;
meas.conv and meas.twotone measure them as they measure the transistors.

Figures printed: `gain_db` (transistors), `model_gain_db`, `gain_error_db` (the row's),
`iip3_error_db` and `iip2_error_db` (|returned - set| of the model's pairs), and the fitted
parameters (a1_dc_ms, a1_ms, a2_ma_v2, a3_ma_v3, k_sw, v_sw_mv, rl_ohm, c_if_pf,
if_pole_mhz, a_sf, if_cm_v, gain_eq_db = 20 log10((2/pi) a1 rl k_sw a_sf)). The bench
exits 1 when a run fails, ngspice prints an error or a figure is missing; it writes only in
its run folder and reads no other bench's results.

## Results

`signoff sim` of the bench (a scratch configuration that includes signoff/bielt.toml and
adds the bench), one corner at a time on this machine: gilbert_core extracted (Magic,
capacitance only, fingers joined), tail_mirror and if_buffer on their schematics.

| corner | a1 DC / RF (mS) | a3 (mA/V^3) | k_sw | v_sw (mV) | rl (ohm) | c_if (pF) | a_sf | gain, transistors (dB) | gain, model (dB) | error (dB) | IIP3 set (dBm) | iip3 / iip2 error (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9.27 / 9.75 | -14.2 | 0.766 | 287 | 888 | 1.42 | 0.957 | 12.32 | 12.14 | 0.18 | +6.6 | 0.07 / 0.07 |
| ss_hot | 7.78 / 8.40 | -9.65 | 0.691 | 342 | 1026 | 1.59 | 0.935 | 11.26 | 10.99 | 0.27 | +7.6 | 0.06 / 0.07 |
| ss_cold | 9.07 / 9.93 | -11.8 | 0.809 | 257 | 988 | 1.59 | 0.950 | 13.79 | 13.63 | 0.16 | +7.5 | 0.06 / 0.07 |
| ff_cold | 11.32 / 11.65 | -24.6 | 0.802 | 262 | 751 | 1.26 | 0.963 | 12.88 | 12.68 | 0.20 | +5.0 | 0.07 / 0.06 |

About 10 s a corner (6-9 s in the bench itself). CI (`.ci/run` on a clean clone of commit
5594a3f, `signoff run`) gave the same figures at the four corners: gain error 0.18, 0.27,
0.16 and 0.20 dB, two-tone IIP3 and IIP2 returned within 0.07 dB of the set values. The
planted fault (tests/faults/model_a1_wrong_frequency.patch: a1 taken at 2 pi x 2.405 GHz)
gave 3.80, 4.44, 4.41 and 2.99 dB of gain error at tt, ss_hot, ss_cold and ff_cold, on a
copy of the project, and CI's faults check caught it. `make model-sweep` (the model alone
at tt, -40 to 0 dBm a tone, IIP2 set to +39.05 dBm) returns IIP3 +6.6 to +6.7 dBm and IIP2
+39.0 to +39.2 dBm up to -20 dBm a tone; above that the cubic polynomial bends over (it
holds only within the fit's +-0.15 V).

## What the model does not hold

- The model reads 0.16 to 0.27 dB below the transistors at every corner. At tt the
  fitted a_sf agrees with the follower's gain in conv's own run within 0.002 dB, and the
  same 0.18 dB deficit appears with the RF driven at 2.45 GHz into a 50 MHz IF (circuit k
  with its RF on, against a1 k_sw and the fitted load), so it lies between the port and
  the quad's drains, not in the load, the follower or the IF frequency. A likely cause,
  not tested: the pair's fit holds its drains at DC, while in the mixer csp/csn ripple at
  twice the LO.
- IIP3: the model's is the Gm pair's, as set from a1 and a3 (+5.0 to +7.6 dBm). The
  transistors' iip3 bench reads about -1.3 to -1.9 dBm; a two-tone of the Gm pair alone at
  the RF (drains held, -20 dBm a tone) reads +6.3 dBm at tt, so the IP's IM3 comes from past
  the Gm pair (quad and loads), which the model does not carry.
- v_sw is an effective figure: k_sw holds both the quad's soft switching and the loss of
  the RF current at csp/csn (the ~0.23 pF there), so the model's gain against LO amplitude
  is not the transistors'.
- rl is the load with the quad switching (888 ohm at tt against RL's 1.1 kohm): the quad's
  devices across the drains shunt it. An AC run with the LO static read about 690 ohm, since the
  balanced quad then joins the two drains through two devices; so the load is taken with
  the LO running.
