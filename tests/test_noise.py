"""Known answers of the frozen-quad noise figure."""
import math

import pytest

from meas import noise
from meas.spectrum import MeasureError


def write(path, vectors):
    names, values = [], []
    for name, value in vectors.items():
        names += ["frequency", name]
        values += ["1e6", f"{value:.9e}"]
    path.write_text(" ".join(names) + "\n" + " ".join(values) + "\n")
    return path


def state(src, amp, load):
    """Integrated rms noise of a state: source resistances, one MOS, one kit resistor."""
    total = math.sqrt(2 * src ** 2 + amp ** 2 + load ** 2)
    return {
        "onoise_total": total,
        "onoise_total_rrfp": src, "onoise_total_rrfp_thermal": src, "onoise_total_rrfn": src,
        "onoise_total.m.xip.xgc.xcore.xm1a.msky130_fd_pr__nfet_01v8": amp,
        "onoise_total.m.xip.xgc.xcore.xm1a.msky130_fd_pr__nfet_01v8.id": amp,
        "onoise_total_r.xip.xgc.xrlp.rbody": load,
        "onoise_total_r.xip.xgc.xrlp.rbody_thermal": load,
        "inoise_total": 1.0,
    }


def test_known_nf(tmp_path):
    # source 2 x 1 uV, device 2 uV, load 1 uV: F_frozen = (2 + 4 + 1) / 2 = 3.5
    write(tmp_path / "noise_a.txt", state(1e-6, 2e-6, 1e-6))
    write(tmp_path / "noise_b.txt", state(1e-6, 2e-6, 1e-6))
    got = noise.measure(tmp_path)
    assert abs(got["nf_frozen_db"] - 10 * math.log10(3.5)) < 1e-6
    assert abs(got["nf_dsb_db"] - (10 * math.log10(3.5) - 10 * math.log10(8 / math.pi ** 2))) < 1e-6
    assert abs(got["share_xip_xgc_pct"] - 100 * 5 / 7) < 1e-6


def test_states_are_averaged_as_power(tmp_path):
    write(tmp_path / "noise_a.txt", state(1e-6, 1e-6, 0.0))  # F = 3 / 2
    write(tmp_path / "noise_b.txt", state(1e-6, 3e-6, 0.0))  # F = 11 / 2
    assert abs(noise.measure(tmp_path)["nf_frozen_db"] - 10 * math.log10(14 / 4)) < 1e-6


def test_unread_contributor_fails(tmp_path):
    vectors = state(1e-6, 2e-6, 1e-6)
    vectors["onoise_total"] *= 1.5  # a contributor the reader does not know
    write(tmp_path / "noise_a.txt", vectors)
    write(tmp_path / "noise_b.txt", state(1e-6, 2e-6, 1e-6))
    with pytest.raises(MeasureError, match="sum to"):
        noise.measure(tmp_path)


def test_missing_source_fails(tmp_path):
    vectors = state(1e-6, 2e-6, 1e-6)
    del vectors["onoise_total_rrfn"]
    write(tmp_path / "noise_a.txt", vectors)
    write(tmp_path / "noise_b.txt", state(1e-6, 2e-6, 1e-6))
    with pytest.raises(MeasureError):
        noise.measure(tmp_path)


def test_garbled_fails(tmp_path):
    (tmp_path / "noise_a.txt").write_text("frequency onoise_total\n1e6 oops\n")
    write(tmp_path / "noise_b.txt", state(1e-6, 2e-6, 1e-6))
    with pytest.raises(MeasureError):
        noise.measure(tmp_path)
