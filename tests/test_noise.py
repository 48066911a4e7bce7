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


def state(src, amp, load, buf=0.0):
    """Integrated rms noise of a state in one band: source resistances, one MOS of the
    Gilbert core, one load RL, one IF-buffer follower."""
    total = math.sqrt(2 * src ** 2 + amp ** 2 + load ** 2 + buf ** 2)
    return {
        "onoise_total": total,
        "onoise_total_rrfp": src, "onoise_total_rrfp_thermal": src, "onoise_total_rrfn": src,
        "onoise_total.m.xan.xgc.xcore.xm1a.msky130_fd_pr__nfet_01v8": amp,
        "onoise_total.m.xan.xgc.xcore.xm1a.msky130_fd_pr__nfet_01v8.id": amp,
        "onoise_total_r.xan.xgc.xrlp.rbody": load,
        "onoise_total_r.xan.xgc.xrlp.rbody_thermal": load,
        "onoise_total.m.xan.xib.xmfp.msky130_fd_pr__nfet_01v8_lvt": buf,
        "inoise_total": 1.0,
    }


def write_state(folder, s, rf_band, if_band):
    write(folder / f"noise_{s}.txt", rf_band)
    write(folder / f"noise_{s}_if.txt", if_band)


IF_PLAIN = state(0.1e-6, 1e-6, 1e-6)  # IF band with no buffer noise: no output-side part


def test_known_nf(tmp_path):
    # source 2 x 1 uV, device 2 uV, load 1 uV: F_frozen = (2 + 4 + 1) / 2 = 3.5
    for s in "ab":
        write_state(tmp_path, s, state(1e-6, 2e-6, 1e-6), IF_PLAIN)
    got = noise.measure(tmp_path)
    assert abs(got["nf_frozen_db"] - 10 * math.log10(3.5)) < 1e-6
    assert abs(got["nf_dsb_db"] - (10 * math.log10(3.5) - 10 * math.log10(8 / math.pi ** 2))) < 1e-6
    assert abs(got["share_xan_xgc_pct"] - 100 * 5 / 7) < 1e-6


def test_buffer_noise_is_read_at_the_if(tmp_path):
    # RF band: its 3 uV of buffer noise is not the IF's and is left out. IF band: the
    # buffer is 2 uV against the load's 2 uV, so it counts as much as the load does in
    # the RF band (1 uV): F_frozen = (2 + 4 + 1 + 1) / 2 = 4
    for s in "ab":
        write_state(tmp_path, s, state(1e-6, 2e-6, 1e-6, buf=3e-6), state(0.1e-6, 5e-6, 2e-6, buf=2e-6))
    got = noise.measure(tmp_path)
    assert abs(got["nf_frozen_db"] - 10 * math.log10(4.0)) < 1e-6
    assert abs(got["share_xan_xib_pct"] - 100 * 1 / 8) < 1e-6


def test_states_are_averaged_as_power(tmp_path):
    write_state(tmp_path, "a", state(1e-6, 1e-6, 0.0, buf=0.0), IF_PLAIN)  # F = 3 / 2
    write_state(tmp_path, "b", state(1e-6, 3e-6, 0.0, buf=0.0), IF_PLAIN)  # F = 11 / 2
    with pytest.raises(MeasureError, match="loads"):
        noise.measure(tmp_path)  # no load noise in the RF band: the bridge can't be made
    write_state(tmp_path, "a", state(1e-6, 1e-6, 1e-6), IF_PLAIN)  # F = 4 / 2
    write_state(tmp_path, "b", state(1e-6, 3e-6, 1e-6), IF_PLAIN)  # F = 12 / 2
    assert abs(noise.measure(tmp_path)["nf_frozen_db"] - 10 * math.log10(16 / 4)) < 1e-6


def test_unread_contributor_fails(tmp_path):
    vectors = state(1e-6, 2e-6, 1e-6)
    vectors["onoise_total"] *= 1.5  # a contributor the reader does not know
    write_state(tmp_path, "a", vectors, IF_PLAIN)
    write_state(tmp_path, "b", state(1e-6, 2e-6, 1e-6), IF_PLAIN)
    with pytest.raises(MeasureError, match="sum to"):
        noise.measure(tmp_path)


def test_missing_source_fails(tmp_path):
    vectors = state(1e-6, 2e-6, 1e-6)
    del vectors["onoise_total_rrfn"]
    write_state(tmp_path, "a", vectors, IF_PLAIN)
    write_state(tmp_path, "b", state(1e-6, 2e-6, 1e-6), IF_PLAIN)
    with pytest.raises(MeasureError):
        noise.measure(tmp_path)


def test_missing_band_fails(tmp_path):
    for s in "ab":
        write(tmp_path / f"noise_{s}.txt", state(1e-6, 2e-6, 1e-6))
    with pytest.raises(MeasureError, match="no record"):
        noise.measure(tmp_path)


def test_garbled_fails(tmp_path):
    (tmp_path / "noise_a.txt").write_text("frequency onoise_total\n1e6 oops\n")
    write(tmp_path / "noise_a_if.txt", IF_PLAIN)
    write_state(tmp_path, "b", state(1e-6, 2e-6, 1e-6), IF_PLAIN)
    with pytest.raises(MeasureError):
        noise.measure(tmp_path)


def test_rectifier_noise_is_read_at_the_if(tmp_path):
    # The self-test's rectifier hangs on the IF pins: its 3 uV in the RF band stays at the
    # RF and is left out; at the IF it is 2 uV against the load's 2 uV, so it counts as
    # the load does in the RF band (1 uV): F_frozen = (2 + 4 + 1 + 1) / 2 = 4. Read in the
    # RF band it would give (2 + 4 + 1 + 9) / 2 = 8.
    def with_rectifier(vectors, rect):
        out = dict(vectors)
        out["onoise_total.m.xan.xre.xsig.xm1.msky130_fd_pr__nfet_01v8"] = rect
        out["onoise_total"] = math.sqrt(vectors["onoise_total"] ** 2 + rect ** 2)
        return out

    for s in "ab":
        write_state(tmp_path, s, with_rectifier(state(1e-6, 2e-6, 1e-6), 3e-6),
                    with_rectifier(state(0.1e-6, 5e-6, 2e-6), 2e-6))
    got = noise.measure(tmp_path)
    assert abs(got["nf_frozen_db"] - 10 * math.log10(4.0)) < 1e-6
    assert abs(got["share_xan_xre_pct"] - 100 * 1 / 8) < 1e-6
