# Self-test budget by corner

The screen: PASS needs b1 (the −3 dB step) to read 1 with a good part's −25 dBm tone,
and a part whose tone reaches the IF 10 dB lower must read b1 = 0. The threshold is set
at 5 dB of tone below the typical −3 dB step. The table puts the two margins in dB of
tone at each corner, from the schematic:

- IF at the 0 dB step: the atten bench's if_0db_mv (signoff sim atten, all four
  corners; RF pins open, −25 dBm at the test input, 20 MHz IF at the loaded pins).
- threshold: the IF amplitude at the pins at which out = thr (rectifier_law.sp at the
  corner, tools/spicerun).
- pass margin = 20 log10(IF(−3 dB step) / threshold); fail margin = the same with the
  tone 10 dB lower (negative: below the threshold).

| corner | IF at 0 dB (mV) | IF at −3 dB (mV) | threshold (mV) | pass margin (dB) | fail margin, tone −10 dB (dB) | bist SIG / PASS | bist_low SIG / flagged |
|---|---|---|---|---|---|---|---|
| tt | 64.87 | 45.93 | 26.12 | +4.90 | −5.10 | 01110 / 1 | 00000 / 1 |
| ss_hot | 55.27 | 39.13 | 26.15 | +3.50 | −6.50 | 01110 / 1 | 00000 / 1 |
| ss_cold | 79.79 | 56.48 | 27.15 | +6.36 | −3.64 | 01111 / 1 | 00000 / 1 |
| ff_cold | 70.86 | 50.16 | 26.69 | +5.48 | −4.52 | 01110 / 1 | 00000 / 1 |

SIG is {b_off, b0, b1, b2, b3}, from the CI run of commit 8aab0f0 (signoff run: bist
and bist_low at each corner, whole IP, sequencer by d_cosim, RF pins open, the IP
starting biased). The IF levels and thresholds come from runs of the rectifier and the
comparator before the comparator was enlarged (docs/failures.md 20), which changes
neither of them.

What the corners leave for the rest of the budget: at least 3.50 dB on the pass side
(ss_hot) and 3.64 dB on the fail side (ss_cold). The mismatch of replica, reference and
comparator takes at most 0.89 dB over the 20 seeds of thr_mm at tt (σ 0.52 dB). Other
spreads seen: the 40 MHz ripple of the detector at the threshold (1.8 mV peak to peak,
about ±0.25 dB of tone as the comparator samples it): in an earlier bist_low at
ss_cold (the IP starting from 0 V) the 0 dB step, 0.64 dB below the threshold by the
table, read 1 (b1 read 0, so the part was flagged); in the CI run it read 0. The
present comparator's systematic offset at low common mode (−1.86 mV at 0.6 V, tt;
docs/blocks.md) lowers the threshold by about 0.5 dB where out and thr sit lowest
(ss_cold, 0.64–0.68 V). Not in the table: mismatch at the other corners, and the crossings.
