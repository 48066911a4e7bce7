"""The self-test's signature at the end of a bist run.

The record signature.txt (columns time, vdd, done, pass, sig4 .. sig0) is read at its last
time point; a pin is 1 above 60% of the supply VDD (column vdd) and 0 below 40% of it;
a level between is undecided, and fails the measure. Figures:

    pass    = 1 when DONE and PASS are both 1
    flagged = 1 when DONE is 1 and PASS is 0
    sig     = SIG as a number, b_off first (sig4 is the most significant bit)
    done_us = the first time DONE is 1, in us (printed only when it is)
"""
import numpy as np

from meas.spectrum import MeasureError, column, read_record


def logic(volts, vdd, name):
    if volts > 0.6 * vdd:
        return 1
    if volts < 0.4 * vdd:
        return 0
    raise MeasureError(f"{name} sits at {volts:.3g} V, neither 0 nor 1")


def read_out(record):
    time, vdd = column(record, "time"), column(record, "vdd")[-1]
    if vdd <= 0:
        raise MeasureError("the supply column is not positive")
    bit = {name: logic(column(record, name)[-1], vdd, name) for name in ("done", "pass", "sig4", "sig3", "sig2", "sig1", "sig0")}
    done = column(record, "done")
    high = np.nonzero(done > 0.5 * vdd)[0]
    sig = sum(bit[f"sig{k}"] << k for k in range(5))
    out = {
        "pass": int(bit["done"] and bit["pass"]),
        "flagged": int(bit["done"] and not bit["pass"]),
        "sig": sig,
    }
    if len(high):
        out["done_us"] = float(time[high[0]] * 1e6)
    return out


def measure(folder):
    return read_out(read_record(folder / "signature.txt"))


if __name__ == "__main__":
    from meas.spectrum import main

    main(measure)
