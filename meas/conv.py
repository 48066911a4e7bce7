"""Conversion gain and supply current of the conversion run.

gain_db = 20 log10(|IF(5 MHz)| / |port(2.405 GHz)|), both differential, from a coherent
DFT over the window of the record conv.txt (columns time, port, vif, idd);
idd_ma = the mean of the current drawn from VDD over the same window, in mA.
"""
import math

import numpy as np

from meas.spectrum import MeasureError, column, read_record, tone

F_RF, F_LO = 2.405e9, 2.4e9
F_IF = F_RF - F_LO
WINDOW = (0.05e-6, 0.25e-6)  # 200 ns: whole periods of 2.405 GHz and 5 MHz


def gain_db(record, window=WINDOW):
    time = column(record, "time")
    port = abs(tone(time, column(record, "port"), F_RF, *window))
    out = abs(tone(time, column(record, "vif"), F_IF, *window))
    if port <= 0 or out <= 0:
        raise MeasureError("no tone at the port or at the IF")
    return 20 * math.log10(out / port)


def mean_ma(record, name, window=WINDOW):
    """Time average of a current column over the window, in mA (trapezoids on the record's own points)."""
    time, value = column(record, "time"), column(record, name)
    t0, t1 = window
    if t0 < time[0] or t1 > time[-1]:
        raise MeasureError(f"the window {t0:g}..{t1:g} s is not inside the record")
    grid = np.concatenate(([t0], time[(time > t0) & (time < t1)], [t1]))
    y = np.interp(grid, time, value)
    return float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(grid)) / (t1 - t0) * 1e3)


def measure(folder):
    record = read_record(folder / "conv.txt")
    return {"gain_db": gain_db(record), "idd_ma": mean_ma(record, "idd")}


if __name__ == "__main__":
    from meas.spectrum import main

    main(measure)
