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


RF = [2.4e9 + k * 1e6 for k in range(1, 11)]  # the bench's RF points, 2.401-2.410 GHz
IF = [k * 1e6 for k in range(1, 11)]  # its IF points, 1-10 MHz
U = 1e-9  # a unit of spectral density, V/sqrt(Hz)


def spectral_name(name):
    """An integrated vector's name as ngspice's noise1-type plot has it."""
    for integrated, spectral in (("onoise_total", "onoise_spectrum"), ("inoise_total", "inoise_spectrum")):
        if name == integrated:
            return spectral
    return name.replace("onoise_total", "onoise", 1).replace("inoise_total", "inoise", 1)


def write_spectrum(path, freqs, points):
    """A noise1-type plot as wrdata writes it with wr_singlescale: the scale, then every
    vector, the plot's own frequency among them."""
    names = list(points[0])
    lines = [" ".join(["frequency", "frequency"] + [spectral_name(name) for name in names])]
    for f, point in zip(freqs, points):
        lines.append(" ".join([f"{f:.9e}", f"{f:.9e}"] + [f"{point[name]:.9e}" for name in names]))
    path.write_text("\n".join(lines) + "\n")
    return path


def integrate(freqs, values):
    """rms of densities over the points, a power law between each two, as ngspice integrates."""
    power = 0.0
    for f0, f1, v0, v1 in zip(freqs, freqs[1:], values, values[1:]):
        s0, s1 = v0 ** 2, v1 ** 2
        if s0 == s1 or min(s0, s1) == 0:
            power += (s0 + s1) / 2 * (f1 - f0)
        else:
            n = math.log(s1 / s0) / math.log(f1 / f0)
            power += s1 * f1 / (n + 1) * (1 - (f0 / f1) ** (n + 1))
    return math.sqrt(power)


def write_spectra(folder, s, rf_points, if_points):
    """A state's spectral records from ten points of densities in each band, and its
    integrated records from them."""
    for band, freqs, points in (("", RF, rf_points), ("_if", IF, if_points)):
        write_spectrum(folder / f"noise_{s}{band}_spectrum.txt", freqs, points)
        write(folder / f"noise_{s}{band}.txt", {name: integrate(freqs, [p[name] for p in points]) for name in points[0]})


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
    """A state's integrated records, and spectral records flat at the same noise over the 9 MHz of each band."""
    write(folder / f"noise_{s}.txt", rf_band)
    write(folder / f"noise_{s}_if.txt", if_band)
    for band, freqs, vectors in (("", RF, rf_band), ("_if", IF, if_band)):
        flat = {name: value / math.sqrt(9e6) for name, value in vectors.items()}
        write_spectrum(folder / f"noise_{s}{band}_spectrum.txt", freqs, [flat] * 10)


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


def spot(f_frozen):
    return 10 * math.log10(f_frozen) - 10 * math.log10(8 / math.pi ** 2)


def test_known_spot_answers(tmp_path):
    # Densities in U. RF band: sources 1 and 1, the Gm device amp, the load 1, the buffer 3
    # (left out: its RF-band noise is not the IF's). IF band: the load 2 and the buffer buf,
    # which counts buf^2 / 4 against the RF band's load. F = (2 + amp^2 + 1 + buf^2 / 4) / 2:
    # 1 MHz: amp 2, buf 2: 4; 2 MHz: amp 1: 2; 5 MHz: amp 3, buf 4: 8; 10 MHz: amp 1 in
    # state a and 3 in b, summed as power: (4 + 12) / (2 + 2) = 4.
    amp = {"a": [2, 1, 2, 2, 3, 2, 2, 2, 2, 1], "b": [2, 1, 2, 2, 3, 2, 2, 2, 2, 3]}
    buf = [2, 0, 0, 0, 4, 0, 0, 0, 0, 0]
    for s in "ab":
        write_spectra(tmp_path, s, [state(U, a * U, U, buf=3 * U) for a in amp[s]],
                      [state(0.1 * U, 5 * U, 2 * U, buf=b * U) for b in buf])
    got = noise.measure(tmp_path)
    for name, f_frozen in (("1mhz", 4.0), ("2mhz", 2.0), ("5mhz", 8.0), ("10mhz", 4.0)):
        assert abs(got[f"nf_dsb_{name}_db"] - spot(f_frozen)) < 1e-6, name


def test_a_factor_of_two_in_a_density_moves_its_spot_3_db(tmp_path):
    # The Gm device dominates: F = (2 + 997 + 1) / 2 = 500 at every point. At 5 MHz
    # (2.405 GHz) its density doubled: (2 + 1994 + 1) / 2, +3.004 dB; the sources'
    # doubled instead: (4 + 997 + 1) / 4, -3.002 dB. The other spots stay.
    def run(folder, device, source):
        folder.mkdir()
        for s in "ab":
            rf = [state(U, math.sqrt(997) * U, U) for _ in RF]
            rf[4] = state(math.sqrt(source) * U, math.sqrt(997 * device) * U, U)
            write_spectra(folder, s, rf, [state(0.1 * U, 5 * U, 2 * U) for _ in IF])
        return noise.measure(folder)

    base = run(tmp_path / "base", 1, 1)
    device = run(tmp_path / "device", 2, 1)
    source = run(tmp_path / "source", 1, 2)
    assert abs(base["nf_dsb_5mhz_db"] - spot(500)) < 1e-6
    assert abs(device["nf_dsb_5mhz_db"] - base["nf_dsb_5mhz_db"] - 10 * math.log10(1997 / 1000)) < 1e-6
    assert abs(source["nf_dsb_5mhz_db"] - base["nf_dsb_5mhz_db"] - 10 * math.log10(250.5 / 500)) < 1e-6
    assert 2.99 < device["nf_dsb_5mhz_db"] - base["nf_dsb_5mhz_db"] < 3.01
    assert -3.01 < source["nf_dsb_5mhz_db"] - base["nf_dsb_5mhz_db"] < -2.99
    for name in ("1mhz", "2mhz", "10mhz"):
        assert abs(device[f"nf_dsb_{name}_db"] - base[f"nf_dsb_{name}_db"]) < 1e-9
        assert abs(source[f"nf_dsb_{name}_db"] - base[f"nf_dsb_{name}_db"]) < 1e-9


def flat_states(folder):
    for s in "ab":
        write_state(folder, s, state(1e-6, 2e-6, 1e-6), IF_PLAIN)


def test_a_missing_spot_point_fails(tmp_path):
    flat_states(tmp_path)
    path = tmp_path / "noise_b_spectrum.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("2.405")) + "\n")
    with pytest.raises(MeasureError, match="0 points at 2405 MHz"):
        noise.measure(tmp_path)


def test_a_missing_spectral_record_fails(tmp_path):
    flat_states(tmp_path)
    (tmp_path / "noise_a_if_spectrum.txt").unlink()
    with pytest.raises(MeasureError, match="no record"):
        noise.measure(tmp_path)


@pytest.mark.parametrize("garble, message", [
    (lambda lines: [lines[0], lines[1].replace(lines[1].split()[3], "oops", 1)] + lines[2:], "unreadable"),
    (lambda lines: [lines[0], " ".join(lines[1].split()[:-1])] + lines[2:], "values for"),
    (lambda lines: [lines[0], lines[1].replace(lines[1].split()[3], "nan", 1)] + lines[2:], "not finite"),
    (lambda lines: [lines[0].replace("frequency", "onoise_rrfp", 1)] + lines[1:], "first column"),
    (lambda lines: [lines[0]] + lines[1:][::-1], "do not rise"),
    (lambda lines: lines[:1], "lines"),
])
def test_a_garbled_spectral_record_fails(tmp_path, garble, message):
    flat_states(tmp_path)
    path = tmp_path / "noise_a_spectrum.txt"
    path.write_text("\n".join(garble(path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasureError, match=message):
        noise.measure(tmp_path)


def test_a_spectrum_of_another_analysis_fails(tmp_path):
    # the other state's spectrum, twice as noisy, or the other band's: not tied to the
    # integrated record beside it
    run, other = tmp_path / "run", tmp_path / "other"
    run.mkdir(), other.mkdir()
    flat_states(run)
    write_state(other, "b", state(math.sqrt(2) * 1e-6, math.sqrt(2) * 2e-6, math.sqrt(2) * 1e-6), IF_PLAIN)
    (run / "noise_b_spectrum.txt").write_text((other / "noise_b_spectrum.txt").read_text())
    with pytest.raises(MeasureError, match="not the same analysis"):
        noise.measure(run)
    flat_states(run)
    (run / "noise_b_spectrum.txt").write_text((run / "noise_b_if_spectrum.txt").read_text())
    with pytest.raises(MeasureError, match="not the same analysis|points at"):
        noise.measure(run)
