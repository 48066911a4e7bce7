"""IIP3 and IIP2 from a pair of two-tone runs.

Tones f1 = 2.408 GHz and f2 = 2.412 GHz, LO 2.4 GHz. The IF holds the tones at 8 and
12 MHz; at 4 MHz the lower IM3 (2 f1 - f2) and IM2 (f2 - f1) share a bin, and at 16 MHz
the upper IM3 (2 f2 - f1) and HD2 of the 8 MHz tone. Run b inverts the f1 tone: terms in
f1 with an odd power change sign and the others keep it, so from the complex bins of
runs a and b:

    4 MHz:   IM2 = |a - b| / 2,   IM3 lower = |a + b| / 2
    16 MHz:  IM3 upper = |a - b| / 2,   HD2 = |a + b| / 2

The pair must be the same circuit: the 12 MHz tone (f2 alone) must agree within 0.1 dB.
P_in is the mean port power of the two tones (dBm in 100 ohm, from the measured port
voltage), F the mean of the two IF tones. Then

    IIP3 = P_in + 20 log10(F / IM3) / 2   (each side; iip3_dbm is the worse)
    IIP2 = P_in + 20 log10(F / IM2)

Records: twotone_a.txt and twotone_b.txt, columns time, port, vif (the differential IF).
"""
import math

from meas.spectrum import MeasureError, column, dbm_100, read_record, tones

F1, F2, F_LO = 2.408e9, 2.412e9, 2.4e9
WINDOW = (0.05e-6, 0.3e-6)  # 250 ns: whole periods of every tone
IF = {"f1": F1 - F_LO, "f2": F2 - F_LO, "low": F2 - F1, "high": 2 * F2 - F1 - F_LO}


def bins(record, window):
    time = column(record, "time")
    port = tones(time, column(record, "port"), [F1, F2], *window)
    out = tones(time, column(record, "vif"), list(IF.values()), *window)
    return port, dict(zip(IF, out))


def figures(run_a, run_b, window=WINDOW):
    port_a, a = bins(run_a, window)
    port_b, b = bins(run_b, window)
    ratio = abs(port_b[0]) / abs(port_a[0])
    if not 0.9 < ratio < 1.1:
        raise MeasureError(f"the two runs differ in the f1 tone at the port ({ratio:.3g}x): not a pair")
    if abs(port_b[0] + port_a[0]) > 0.5 * abs(port_a[0]):
        raise MeasureError("the f1 tone at the port is not inverted in the second run")
    drift = 20 * math.log10((abs(b["f2"]) + 1e-30) / (abs(a["f2"]) + 1e-30))
    if abs(drift) > 0.1:
        raise MeasureError(f"the 12 MHz tone differs by {drift:.2f} dB between the runs: the pair is not the same circuit")
    p_in = dbm_100((abs(port_a[0]) + abs(port_a[1])) / 2)
    fund = (abs(a["f1"]) + abs(a["f2"])) / 2
    parts = {
        "im2": abs(a["low"] - b["low"]) / 2,
        "im3_low": abs(a["low"] + b["low"]) / 2,
        "im3_high": abs(a["high"] - b["high"]) / 2,
        "hd2": abs(a["high"] + b["high"]) / 2,
    }
    if fund <= 0 or min(parts.values()) <= 0:
        raise MeasureError("a tone or a product is exactly zero: the record is not a mixer's")
    iip3 = {side: p_in + 20 * math.log10(fund / parts[f"im3_{side}"]) / 2 for side in ("low", "high")}
    return {
        "pin_dbm": p_in,
        "gain_db": 20 * math.log10(fund / ((abs(port_a[0]) + abs(port_a[1])) / 2)),
        "iip3_low_dbm": iip3["low"],
        "iip3_high_dbm": iip3["high"],
        "iip3_dbm": min(iip3.values()),
        "iip2_dbm": p_in + 20 * math.log10(fund / parts["im2"]),
        "hd2_dbc": 20 * math.log10(parts["hd2"] / fund),
    }


def measure(folder):
    return figures(read_record(folder / "twotone_a.txt"), read_record(folder / "twotone_b.txt"))


if __name__ == "__main__":
    from meas.spectrum import main

    main(measure)
