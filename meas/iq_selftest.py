"""The I/Q pair's self-test: its signature, and each channel's IF level in the steps that
the screen turns on.

The record signature.txt of the iq_bist bench holds, beside the signature's pins (read by
meas.signature), the IF differences vifi and vifq and the attenuator's controls tone, a0
and a1 (logic levels against the supply column vdd). The sequencer turns the tone on at
the 0 dB step, then sets a0 for the -3 dB step and a1 (a0 low) for the -6 dB step; each
step lasts 12 CLK cycles. The IF amplitude of each step is read over the last 200 ns
before the next step's control edge (4 periods of the 20 MHz IF, ending 5 ns before the
edge), by the coherent DFT of meas.spectrum:

    if0_i_mv, if0_q_mv   each channel's IF peak differential in the 0 dB step, mV
    if3_i_mv, if3_q_mv   the same in the -3 dB step, the one that PASS needs to read 1

with every figure of meas.signature. A record that lacks a column, or whose controls do
not rise in that order, fails the measure.
"""
import numpy as np

from meas import signature
from meas.spectrum import MeasureError, column, read_record, tone

F_IF = 20e6  # RF 2.42 GHz against the divided LO2 of 4.8 GHz
WINDOW = 200e-9  # four IF periods
GUARD = 5e-9  # before the next step's control edge


def first_rise(time, volts, vdd, name, after=0.0):
    """The first time after `after` that `volts` crosses half the supply upward."""
    high = volts > 0.5 * vdd
    rising = np.nonzero(~high[:-1] & high[1:] & (time[1:] > after))[0]
    if not len(rising):
        raise MeasureError(f"{name} never rises in the record")
    return float(time[rising[0] + 1])


def step_levels(record):
    time, vdd = column(record, "time"), column(record, "vdd")[-1]
    t_tone = first_rise(time, column(record, "tone"), vdd, "tone")
    t_a0 = first_rise(time, column(record, "a0"), vdd, "a0", after=t_tone)
    t_a1 = first_rise(time, column(record, "a1"), vdd, "a1", after=t_a0)
    out = {}
    for step, end in (("0", t_a0), ("3", t_a1)):
        t1 = end - GUARD
        t0 = t1 - WINDOW
        if t0 < t_tone:
            raise MeasureError(f"the step before {end * 1e9:.1f} ns is shorter than the {WINDOW * 1e9:.0f} ns window")
        for ch in ("i", "q"):
            out[f"if{step}_{ch}_mv"] = 1e3 * abs(tone(time, column(record, f"vif{ch}"), F_IF, t0, t1))
    return out


def measure(folder):
    record = read_record(folder / "signature.txt")
    return {**signature.read_out(record), **step_levels(record)}


if __name__ == "__main__":
    from meas.spectrum import main

    main(measure)
