# Self-test budget by corner

The screen: PASS needs b1 (the −3 dB step) to read 1 with a good part's −25 dBm tone,
and a part whose tone reaches the IF 10 dB lower must read b1 = 0. The threshold is set
at 26.1 mV at the IF pins, 5 dB of tone below the typical −3 dB step when it was set;
with the noise design's 0.8 dB more gain it sits about 5.8 dB below it. The table puts the two margins in dB of
tone at each corner, from the schematic with the drawn Gilbert core extracted:

- IF at the 0 dB step: the atten bench's if_0db_mv (CI run of commit bd3a8d4, all four
  corners; RF pins open, −25 dBm at the test input, 20 MHz IF at the loaded pins; the
  drawn core extracted, its fingers joined).
- threshold: the IF amplitude at the pins at which out = thr (rectifier_law block bench
  at the corner, signoff sim --schematic on 2026-12-25, the comparator in precharge as
  its load).
- pass margin = 20 log10(IF(−3 dB step) / threshold); fail margin = the same with the
  tone 10 dB lower (negative: below the threshold).

| corner | IF at 0 dB (mV) | IF at −3 dB (mV) | threshold (mV) | pass margin (dB) | fail margin, tone −10 dB (dB) | bist SIG / PASS | bist_low SIG / flagged |
|---|---|---|---|---|---|---|---|
| tt | 69.34 | 49.20 | 26.55 | +5.36 | −4.64 | 01111 / 1 | 00000 / 1 |
| ss_hot | 63.76 | 44.60 | 27.22 | +4.29 | −5.71 | 01111 / 1 | 00000 / 1 |
| ss_cold | 95.70 | 68.69 | 28.04 | +7.78 | −2.22 | 01111 / 1 | 00000 / 1 |
| ff_cold | 70.48 | 50.98 | 26.84 | +5.57 | −4.43 | 01110 / 1 | 00000 / 1 |

SIG is {b_off, b0, b1, b2, b3}, from the same CI run (bist and bist_low at each corner,
whole IP, sequencer by d_cosim, RF pins open, the rectifier's floating gates starting at
VSS, the 32 settling cycles before the tone-off step).

These margins are for settled levels. Each step's decisions are read before the
rectifier has settled from the step before, which moves them toward pass, so the fail
margins are smaller than listed.

What the corners leave, settled: at least 4.29 dB on the pass side (ss_hot) and 2.22 dB
on the fail side (ss_cold). The mismatch of replica, reference and comparator takes at
most 0.77 dB over the 20 samples of thr_mm at tt (the same CI run). At the crossings
(docs/blocks.md) the threshold moves −1.35 to +1.72 dB with the supply; bist passed at
the two hot, low-supply points (SIG 01100) and bist_low was flagged at the two cold,
high-supply points (2026-12-25, the final circuit, no mismatch; bist prints the
signature, not out − thr). The threshold is referred to a replica of the rectifier path,
not to the mixer, so it does not follow the gain, which is least at ff devices with low
resistors and capacitors, 1.62 V, 125 °C (9.35 dB, make crossings, conv, the drawn core
extracted). At the crossing of least gain (ff, 1.62 V, 125 °C) the −3 dB step sits close
to the threshold: little pass margin is left with the 50 ps trapezoid LO and none with a
sine LO, and with mismatch a good part can read FAIL there. The project's benches have
not run that point under mismatch (selftest_crossing_mismatch on the pending list). Not
run either: mismatch at the other corners and crossings.
