"""Known answers of the self-test threshold's flip point."""
import math

import numpy as np
import pytest

from meas import threshold
from meas.spectrum import MeasureError
from tests.conftest import uneven_time

VDD = 1.8
TSET, TR, AC = 500e-9, 2.5e-6, 26.7e-3  # as the bench: hold, ramp time, centre (open circuit)


def write_sweep(record, flip_db, gain=0.9, lag=40e-9, ripple_db=0.2, t_end=5.56e-6, ramp_db=3.0):
    """A bench record whose comparator flips at flip_db (pin amplitude against 26.1 mV).

    The decision at each CLK rise compares the pin amplitude `lag` earlier, plus a 40 MHz
    ripple of ripple_db read at the rise, with the flip point; out is cleared for 2 ns
    after each rise, then holds the decision. The pins carry `gain` of the open-circuit IF.
    """
    t = uneven_time(t_end, step=0.4e-9)

    def amp(time):
        u = np.maximum(0, np.minimum(time - TSET, 2 * TR + TSET - time)) / TR
        return AC * 10 ** ((-ramp_db + 2 * ramp_db * u) / 20)

    clk = VDD / 2 * (1 + np.tanh(30 * np.sin(2 * np.pi * 50e6 * (t - 5e-9))))
    rises = 5e-9 + 20e-9 * np.arange(int(t_end / 20e-9) + 1)
    x = 20 * np.log10(gain * amp(rises - lag) / threshold.TARGET)
    x += ripple_db * np.sin(2 * np.pi * 40e6 * rises + 0.3)
    dec = (x > flip_db).astype(float)
    k = np.searchsorted(rises, t, side="right") - 1  # the last rise at or before t
    since = t - rises[np.maximum(k, 0)]
    cout = np.where((k >= 0) & (since > 2e-9), VDD * dec[np.maximum(k, 0)], 0.0)
    emf = amp(t) * np.sin(2 * np.pi * 20e6 * t)
    pin = gain * amp(t) * np.sin(2 * np.pi * 20e6 * t - 0.1)
    record(threshold.RECORD, {"time": t, "v(clk)": clk, "v(cout)": cout, "v(amp)": amp(t),
                              "vpin": pin, "vemf": emf})


@pytest.mark.parametrize("flip_db", [0.7, -0.7, 0.0, 1.5])
def test_known_flip(record, tmp_path, flip_db):
    write_sweep(record, flip_db)
    got = threshold.measure(tmp_path)
    # a factor of 2 in amplitude is 6 dB, a swapped sign 1.4 dB, the pins' gain 0.9 dB
    assert abs(got["thr_err_db"] - flip_db) < 0.05
    assert abs(got["thr_err_abs_db"] - abs(flip_db)) < 0.05
    assert abs(got["flip_mv"] - 26.1 * 10 ** (flip_db / 20)) < 0.15
    assert abs(got["pin_gain_db"] - 20 * math.log10(0.9)) < 0.01


@pytest.mark.parametrize("lag", [60e-9, -60e-9])
def test_lag_cancels_in_both_orders(record, tmp_path, lag):
    # a lag puts the up flip late and the down flip early; a lead the other way round
    write_sweep(record, 0.5, lag=lag)
    got = threshold.measure(tmp_path)
    assert abs(got["thr_err_db"] - 0.5) < 0.05
    up, down = (20 * math.log10(got[k] / 26.1) for k in ("flip_up_mv", "flip_down_mv"))
    assert (up - down) * np.sign(lag) > 0.1


def test_flip_of_one_ramp_is_the_step():
    x = np.linspace(-3, 3, 121)  # 0.05 dB a decision
    assert abs(threshold.flip(x, (x > 1.01).astype(int)) - 1.025) < 1e-9
    assert abs(threshold.flip(x[::-1], (x[::-1] > 1.01).astype(int)) - 1.025) < 1e-9


@pytest.mark.parametrize("flip_db", [3.5, -3.5])
def test_no_flip_inside_the_sweep_fails(record, tmp_path, flip_db):
    write_sweep(record, flip_db)
    with pytest.raises(MeasureError, match="no flip inside the sweep"):
        threshold.measure(tmp_path)


def test_flip_at_the_edge_fails(record, tmp_path):
    # the sweep at the pins is -3.9..+2.1 dB (pins' gain 0.9): a flip at its top edge
    write_sweep(record, 2.0, ripple_db=0)
    with pytest.raises(MeasureError, match="no flip inside the sweep"):
        threshold.measure(tmp_path)


@pytest.mark.parametrize("errors, worst", [([0.3, -0.8, 0.5], -0.8), ([-0.3, 0.8, -0.5], 0.8)])
def test_spread_in_both_orders(errors, worst):
    got = threshold.spread(errors)
    assert got["thr_err_worst_db"] == worst
    assert abs(got["thr_err_mean_db"] - sum(errors) / 3) < 1e-12
    assert abs(got["thr_err_sigma_db"] - float(np.std(errors, ddof=1))) < 1e-12
    back = threshold.spread(errors[::-1])
    assert back["thr_err_worst_db"] == worst
    assert all(abs(back[k] - got[k]) < 1e-12 for k in got)


def test_spread_of_one_sample_fails():
    with pytest.raises(MeasureError):
        threshold.spread([0.2])


def test_missing_record(tmp_path):
    with pytest.raises(MeasureError, match="no record"):
        threshold.measure(tmp_path)


def test_garbled_record(record, tmp_path):
    write_sweep(record, 0.5)
    path = tmp_path / threshold.RECORD
    lines = path.read_text().split("\n")
    lines[2000] = lines[2000].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="unreadable"):
        threshold.measure(tmp_path)


def test_record_without_a_column(record, tmp_path):
    t = uneven_time(1e-6)
    record(threshold.RECORD, {"time": t, "v(clk)": np.zeros_like(t), "v(amp)": np.ones_like(t)})
    with pytest.raises(MeasureError):
        threshold.measure(tmp_path)


def test_undecided_out_fails(record, tmp_path):
    write_sweep(record, 0.5)
    path = tmp_path / threshold.RECORD
    data = np.loadtxt(path, skiprows=1)
    data[:, 2] = np.where(data[:, 0] > 3e-6, VDD / 2, data[:, 2])
    head = path.read_text().split("\n")[0]
    np.savetxt(path, data, fmt="%.12e", header=head, comments="")
    with pytest.raises(MeasureError, match="undecided"):
        threshold.measure(tmp_path)
