"""The self-test's signature at the end of a bist run, of bielt or of the I/Q pair.

The record signature.txt (columns time, vdd, done, pass, then sig4 .. sig0 for bielt, or
sig9 .. sig0 for the pair) is read at its last time point; a pin is 1 above 60% of the
supply VDD (column vdd) and 0 below 40% of it; a level between is undecided, and fails
the measure. A record with sig9 is the pair's, and must hold every pin from sig9 down.
Figures:

    pass    = 1 when DONE and PASS are both 1
    flagged = 1 when DONE is 1 and PASS is 0
    sig     = SIG as a number (sig4, or the pair's sig9, is the most significant bit)
    done_us = the first time DONE is 1, in us (printed only when it is)

and for the pair, whose SIG is {SIG_I, SIG_Q}, each {b_off, b0, b1, b2, b3}:

    sig_i, sig_q   = each channel's five bits as a number
    rule_i, rule_q = 1 when that channel's bits keep the pass rule,
                     b_off = 0, b1 = 1 and b0 >= b1 >= b2 >= b3
                     (PASS also needs the LO detector's lo_ok, which SIG does not hold)
"""
import numpy as np

from meas.spectrum import MeasureError, column, read_record


def logic(volts, vdd, name):
    if volts > 0.6 * vdd:
        return 1
    if volts < 0.4 * vdd:
        return 0
    raise MeasureError(f"{name} sits at {volts:.3g} V, neither 0 nor 1")


def rule(bits):
    """The pass rule on one channel's five bits {b_off, b0, b1, b2, b3} (b_off the MSB)."""
    b_off, b0, b1, b2, b3 = ((bits >> k) & 1 for k in (4, 3, 2, 1, 0))
    return int(not b_off and b1 == 1 and b0 >= b1 >= b2 >= b3)


def read_out(record):
    time, vdd = column(record, "time"), column(record, "vdd")[-1]
    if vdd <= 0:
        raise MeasureError("the supply column is not positive")
    nbits = 10 if ("sig9" in record or "v(sig9)" in record) else 5
    names = ["done", "pass"] + [f"sig{k}" for k in range(nbits)]
    bit = {name: logic(column(record, name)[-1], vdd, name) for name in names}
    done = column(record, "done")
    high = np.nonzero(done > 0.5 * vdd)[0]
    sig = sum(bit[f"sig{k}"] << k for k in range(nbits))
    out = {
        "pass": int(bit["done"] and bit["pass"]),
        "flagged": int(bit["done"] and not bit["pass"]),
        "sig": sig,
    }
    if nbits == 10:
        out["sig_i"], out["sig_q"] = sig >> 5, sig & 0b11111
        out["rule_i"], out["rule_q"] = rule(sig >> 5), rule(sig & 0b11111)
    if len(high):
        out["done_us"] = float(time[high[0]] * 1e6)
    return out


def measure(folder):
    return read_out(read_record(folder / "signature.txt"))


if __name__ == "__main__":
    from meas.spectrum import main

    main(measure)
