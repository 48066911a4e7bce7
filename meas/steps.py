"""Attenuator steps at the IF.

A 2.42 GHz tone gives a 20 MHz IF; records atten_0.txt .. atten_3.txt (columns time,
vif) hold the settings 0, -3, -6 and -9 dB. With L_k = 20 log10 |IF_k(20 MHz)|,

    error_k = (L_k - L_0) - (-3 k),   k = 1, 2, 3
    step_error_db = max_k |error_k|
"""
import math

from meas.spectrum import MeasureError, column, read_record, tone

F_TONE, F_LO = 2.42e9, 2.4e9
WINDOW = (0.05e-6, 0.1e-6)  # 50 ns: a whole period of 20 MHz and of 2.42 GHz
NOMINAL = [0.0, -3.0, -6.0, -9.0]


def errors(levels):
    if len(levels) != len(NOMINAL):
        raise MeasureError(f"{len(levels)} settings, not {len(NOMINAL)}")
    if min(levels) <= 0:
        raise MeasureError("a setting gives no IF tone")
    db = [20 * math.log10(level) for level in levels]
    return [db[k] - db[0] - NOMINAL[k] for k in range(1, len(levels))]


def level(record, window=WINDOW):
    return abs(tone(column(record, "time"), column(record, "vif"), F_TONE - F_LO, *window))


def measure(folder):
    levels = [level(read_record(folder / f"atten_{k}.txt")) for k in range(len(NOMINAL))]
    err = errors(levels)
    out = {f"error_{3 * (k + 1)}db": e for k, e in enumerate(err)}
    out["if_0db_mv"] = levels[0] * 1e3
    out["step_error_db"] = max(abs(e) for e in err)
    return out


if __name__ == "__main__":
    from meas.spectrum import main

    main(measure)
