"""Known answers of the I/Q pair's measurement: gains, imbalance, quadrature, image rejection."""
import math
import subprocess
import sys

import numpy as np
import pytest

from meas import iq
from meas.spectrum import MeasureError, read_record
from tests.conftest import uneven_time

ROOT = __import__("pathlib").Path(__file__).resolve().parent.parent


def iq_record(record, port=0.02, if_i=0.08, if_q=0.08, lead_deg=90.0, lo_lag_deg=90.0, idd=9e-3,
              name="iq.txt", drop=None):
    t = uneven_time(100e-9)
    w_if, w_lo = 2 * np.pi * iq.F_IF, 2 * np.pi * iq.F_LO
    columns = {
        "time": t,
        "port": port * np.cos(2 * np.pi * iq.F_RF * t + 0.3) + 0.003 * np.cos(w_lo * t),
        "vifi": if_i * np.cos(w_if * t + 0.7) + 0.01 * np.cos(2 * w_lo * t) + 0.02,
        "vifq": if_q * np.cos(w_if * t + 0.7 + math.radians(lead_deg)) - 0.01,
        "idd": idd + 1e-3 * np.sin(w_lo * t),
        "loi": 0.4 * np.sin(w_lo * t) + 0.05 * np.sin(3 * w_lo * t),
        "loq": 0.38 * np.sin(w_lo * t - math.radians(lo_lag_deg)),
    }
    if drop:
        del columns[drop]
    return record(name, columns)


def measure(path):
    return iq.figures(read_record(path))


def test_known_quadrature(record):
    got = measure(iq_record(record, if_q=0.08 * 10 ** (-0.1 / 20), lead_deg=91.0))
    assert abs(got["gain_i_db"] - 12.041) < 0.02  # 4 x: a factor of 2 is 6 dB away
    assert abs(got["gain_imbalance_db"] - 0.1) < 0.005
    assert abs(got["q_lead_deg"] - 91.0) < 0.05 and abs(got["phase_error_deg"] - 1.0) < 0.05
    # 0.1 dB and 1 degree: (1 + 2g cos e + g^2) / (1 - 2g cos e + g^2) = 39.6 dB
    g, e = 10 ** (-0.1 / 20), math.radians(1.0)
    want = 10 * math.log10((1 + 2 * g * math.cos(e) + g * g) / (1 - 2 * g * math.cos(e) + g * g))
    assert abs(want - 39.6) < 0.1 and abs(got["image_rejection_db"] - want) < 0.2
    assert abs(got["idd_ma"] - 9.0) < 0.01


def test_gate_lo(record):
    got = measure(iq_record(record, lo_lag_deg=93.0))
    assert abs(got["lo_gate_i_v"] - 0.4) < 0.002 and abs(got["lo_gate_q_v"] - 0.38) < 0.002
    assert abs(got["lo_gate_v"] - 0.38) < 0.002 and abs(got["lo_phase_error_deg"] - 3.0) < 0.05


def test_q_lagging_is_an_error_near_180(record):
    got = measure(iq_record(record, lead_deg=-90.0))
    assert abs(got["phase_error_deg"] - 180.0) < 0.05
    assert got["image_rejection_db"] <= -iq.IRR_CAP_DB + 1e-9  # the image is the band taken


def test_lead_on_the_other_side(record):
    got = measure(iq_record(record, lead_deg=88.5))
    assert abs(got["q_lead_deg"] - 88.5) < 0.05 and abs(got["phase_error_deg"] - 1.5) < 0.05


@pytest.mark.parametrize("weak", ["i", "q"])
def test_worst_channel_either_order(record, weak):
    amps = {"if_i": 0.08, "if_q": 0.08}
    amps["if_" + weak] = 0.04
    got = measure(iq_record(record, **amps))
    assert abs(got["gain_db"] - 20 * math.log10(2)) < 0.02  # the weaker channel, whichever it is
    assert abs(got["gain_imbalance_db"] - 20 * math.log10(2)) < 0.02


def test_image_rejection_formula():
    assert iq.image_rejection_db(1.0, 0.0) == iq.IRR_CAP_DB
    assert abs(iq.image_rejection_db(1.0, 2.0) - 35.17) < 0.02  # 1/tan^2(1 degree)
    assert abs(iq.image_rejection_db(10 ** (0.2 / 20), 0.0) - 38.8) < 0.05
    assert abs(iq.image_rejection_db(10 ** (-0.1 / 20), 3.6) - 29.9) < 0.05  # 52% duty with 0.1 dB
    with pytest.raises(MeasureError):
        iq.image_rejection_db(0.0, 1.0)


def test_wrap():
    assert iq.phase_error_deg(450.0) == pytest.approx(0.0, abs=1e-9)
    assert iq.phase_error_deg(-179.0) == pytest.approx(91.0)
    assert iq.phase_error_deg(-90.0) == pytest.approx(180.0)


def test_missing_column_fails(record):
    with pytest.raises(MeasureError):
        measure(iq_record(record, drop="vifq"))


def test_dead_channel_reads_no_gain(record):
    got = measure(iq_record(record, if_q=0.0))  # a Q channel with no IF: a figure that fails its row
    assert got["gain_q_db"] < -40 and got["gain_db"] == got["gain_q_db"] and got["gain_imbalance_db"] > 50


def test_short_record_fails(record):
    t = uneven_time(60e-9)
    path = record("iq.txt", {name: (t if name == "time" else np.sin(t * 1e9)) for name in
                             ["time", "port", "vifi", "vifq", "idd", "loi", "loq"]})
    with pytest.raises(MeasureError):
        measure(path)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "iq.txt"
    path.write_text("time port vifi vifq idd loi loq\n0 1 2 3 4 5 6\n1e-9 1 2 x 4 5 6\n2e-9 1 2 3 4 5 6\n")
    with pytest.raises(MeasureError):
        measure(path)


def test_post_prints_figures(record, tmp_path):
    iq_record(record)
    out = subprocess.run([sys.executable, "-m", "meas.iq"], cwd=ROOT, capture_output=True, text=True,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert out.returncode == 0, out.stderr
    got = dict(line.split(" = ") for line in out.stdout.strip().split("\n"))
    assert abs(float(got["gain_db"]) - 12.04) < 0.02 and float(got["phase_error_deg"]) < 0.05


def test_post_fails_without_record(tmp_path):
    out = subprocess.run([sys.executable, "-m", "meas.iq"], cwd=ROOT, capture_output=True, text=True,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert out.returncode != 0 and "gain_db" not in out.stdout
