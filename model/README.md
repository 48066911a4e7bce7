# Bielt's behavioural model (not built yet)

`model/bielt_mixer.va` (OpenVAF) is to carry the mixer's gain, its polynomial terms a1
to a3, IIP2 and the IF offset, for the records too long for the transistors. It is not
built yet; its rows (model_gain) and its planted fault stand in `signoff/pending`. What
it must hold, so that it shows what the transistors do:

    i_rf  = a1 v + a2 v^2 + a3 v^3                  v = the RF port voltage
    i_if  = i_rf * tanh(v_lo / v_sw)                 commutated by the LO
          + b2 v^2                                   uncommutated second-order term
          + i_os                                     IF offset
    v_if  = A_sf * RL * i_if, through the IF pole (RL, C_if)

- The uncommutated term b2 v^2 is needed for IM2: a2 v^2 is commutated by a balanced
  tanh and moves to the LO's sidebands, where the IF pole removes it, so without b2 the
  model shows an almost infinite IIP2 whatever a2 is. b2 is sized from IIP2:
  b2 = a1 (2/pi) / (10^(IIP2_dBm/10) * 1 mW * 2 * 100 ohm)^(1/2) in the units of the
  port voltage (IM2 equals the fundamental at the intercept).
- IIP2 and the IF offset come from the fixed-seed mismatch run at typical (the iip2
  bench's samples, and the IF common mode and offset of the conv bench over the same
  seeds): at the corners the halves match and both come out near zero.
- The model bench checks that a two-tone run of the model returns the IIP2 that was
  set, as well as the gain row against the transistors.
- Smooth functions only: OpenVAF compiles cross, timer, transition, idtmod and
  absdelay, but ngspice runs them wrongly.
