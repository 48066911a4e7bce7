"""Self-test threshold: the tone amplitude at which the comparator's decisions flip.

Record thr_mm.txt (columns time, clk, cout, amp, vpin, vemf): the comparator's clock and
out, the IF's open-circuit amplitude amp (V peak differential), ramped exponentially up
and then down, and the IF at the pins (vpin) and open-circuit (vemf). With VDD the
clock's high level:

    decision d_k = [cout(t_k) > VDD/2]          t_k: CLK's falling edges (the sequencer's read)
    H            = X_vpin(20 MHz) / X_vemf(20 MHz)   over whole IF periods of the ramps
    x_k          = 20 log10(|H| amp(t_k) / 26.1 mV)  the pin amplitude in dB of the target

On each ramp (up: before the amplitude's peak, down: after it; the holds at the lowest
amplitude left out), the decisions taken in increasing x each own the part of the sweep
running halfway to their neighbours, w_k, and

    x_flip = x_bottom + sum of w_k over the decisions that read 0

which is where a clean step with the same number of zeros would be: for a transition
blurred by the output ripple (40 MHz, read at five phases by the 50 MHz clock) it is the
transition's centre. The lowest and highest GUARD decisions of a ramp must read 0 and 1,
or the flip is not inside the sweep and there is no figure. The RC's lag puts the up
flip late and the down flip early by the same dB, so

    thr_err_db = (x_flip_up + x_flip_down) / 2,  thr_err_abs_db = |thr_err_db|,
    flip_mv    = 26.1 mV * 10^(thr_err_db / 20)

Run with folders as arguments (python -m meas.threshold FOLDER ...) it prints each
folder's figures and the spread of thr_err_db over them: the worst (the largest
magnitude, signed), the mean and the sample sigma.
"""
import math

import numpy as np

from meas.spectrum import MeasureError, column, read_record, tone

RECORD = "thr_mm.txt"
F_IF = 20e6
TARGET = 26.1e-3  # V peak differential at IFP-IFN: 5 dB of tone below the typical -3 dB step
GUARD = 5  # decisions at each end of a ramp: one period of the ripple's alias (100 ns)


def falling_edges(time, clk):
    """Times where clk falls through half its high level, linearly interpolated."""
    high = float(np.max(clk))
    if high <= 0:
        raise MeasureError("the clock never rises")
    half = high / 2
    above = clk > half
    k = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(k) == 0:
        raise MeasureError("the clock never falls")
    t = time[k] + (half - clk[k]) * (time[k + 1] - time[k]) / (clk[k + 1] - clk[k])
    return t, high


def decisions(record):
    """Times, decisions (0/1) and open-circuit amplitudes at CLK's falling edges."""
    time = column(record, "time")
    t, vdd = falling_edges(time, column(record, "clk"))
    out = np.interp(t, time, column(record, "cout"))
    if np.any(np.abs(out - vdd / 2) < 0.25 * vdd):
        bad = t[np.abs(out - vdd / 2) < 0.25 * vdd][0]
        raise MeasureError(f"the comparator's out is undecided at {bad:g} s")
    return t, (out > vdd / 2).astype(int), np.interp(t, time, column(record, "amp"))


def pin_gain(record, t0, t1):
    """|H| of the pin voltage over the open-circuit IF, over whole IF periods in t0..t1."""
    time = column(record, "time")
    n = math.floor((t1 - t0) * F_IF + 1e-9)
    if n < 1:
        raise MeasureError("the ramps hold no whole IF period")
    t1 = t0 + n / F_IF
    emf = tone(time, column(record, "vemf"), F_IF, t0, t1)
    if abs(emf) <= 0:
        raise MeasureError("no IF at the source")
    gain = abs(tone(time, column(record, "vpin"), F_IF, t0, t1) / emf)
    if not 0.5 < gain < 1.05:
        raise MeasureError(f"the pins carry {gain:.3g} of the open-circuit IF: not a loaded source")
    return gain


def flip(x, d):
    """Flip point of one ramp: x the sweep (dB), d the decisions, in any order."""
    order = np.argsort(x, kind="stable")
    x, d = np.asarray(x, float)[order], np.asarray(d)[order]
    if len(x) < 4 * GUARD:
        raise MeasureError(f"a ramp of {len(x)} decisions is too short")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("two decisions of a ramp at one amplitude")
    if np.any(d[:GUARD] != 0) or np.any(d[-GUARD:] != 1):
        raise MeasureError(f"no flip inside the sweep {x[0]:+.2f}..{x[-1]:+.2f} dB "
                           f"(lowest decisions {d[:GUARD].tolist()}, highest {d[-GUARD:].tolist()})")
    edges = np.concatenate(([x[0] - (x[1] - x[0]) / 2], (x[1:] + x[:-1]) / 2, [x[-1] + (x[-1] - x[-2]) / 2]))
    width = np.diff(edges)
    return float(edges[0] + np.sum(width[d == 0]))


def ramps(t, d, amp):
    """The up and the down ramp's (x, d), the holds at the lowest amplitude left out."""
    low = float(np.min(amp))
    if low <= 0:
        raise MeasureError("the IF amplitude is not positive")
    moving = amp > low * (1 + 1e-6)
    if not np.any(moving):
        raise MeasureError("the IF amplitude is never ramped")
    peak = int(np.argmax(amp))
    up = moving & (np.arange(len(t)) <= peak)
    down = moving & (np.arange(len(t)) > peak)
    return up, down


def measure(folder):
    record = read_record(folder / RECORD)
    t, d, amp = decisions(record)
    up, down = ramps(t, d, amp)
    if not np.any(up) or not np.any(down):
        raise MeasureError("the IF amplitude is not ramped up and then down")
    gain = pin_gain(record, float(t[up][0]), float(t[down][-1]))
    x = 20 * np.log10(gain * amp / TARGET)
    x_up = flip(x[up], d[up])
    x_down = flip(x[down], d[down])
    err = (x_up + x_down) / 2
    return {
        "thr_err_db": err,
        "thr_err_abs_db": abs(err),
        "flip_mv": 1e3 * TARGET * 10 ** (err / 20),
        "flip_up_mv": 1e3 * TARGET * 10 ** (x_up / 20),
        "flip_down_mv": 1e3 * TARGET * 10 ** (x_down / 20),
        "pin_gain_db": 20 * math.log10(gain),
    }


def spread(errors):
    """Worst (largest magnitude, signed), mean and sample sigma of a set of thr_err_db."""
    errors = [float(e) for e in errors]
    if len(errors) < 2:
        raise MeasureError(f"{len(errors)} samples: no spread")
    if not all(math.isfinite(e) for e in errors):
        raise MeasureError("a sample's error is not finite")
    worst = max(errors, key=abs)
    return {"thr_err_worst_db": worst, "thr_err_mean_db": float(np.mean(errors)),
            "thr_err_sigma_db": float(np.std(errors, ddof=1))}


def main_folders(folders):
    """Each folder's figures, then the spread of thr_err_db; exit 1 if any folder fails."""
    import sys
    from pathlib import Path

    errors, failed = [], 0
    for folder in folders:
        try:
            figures = measure(Path(folder))
        except MeasureError as error:
            print(f"{folder}: measure failed: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{folder}: " + "  ".join(f"{name} = {value:.6g}" for name, value in figures.items()))
        errors.append(figures["thr_err_db"])
    try:
        for name, value in spread(errors).items():
            print(f"{name} = {value:.6g}")
    except MeasureError as error:
        print(f"spread failed: {error}", file=sys.stderr)
        failed += 1
    print(f"samples = {len(errors)}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    import sys

    from meas.spectrum import main

    if len(sys.argv) > 1:
        main_folders(sys.argv[1:])
    else:
        main(measure)
