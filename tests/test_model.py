"""Known answers of the behavioural model's fit, intercepts, decks and equations (model/)."""
import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import twotone
from meas.spectrum import MeasureError, dbm_100, read_record
from model import bench, fit
from tests.conftest import uneven_time, write_record

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/model"
LO = {"amplitude": 0.3, "period": 1 / 2.4e9, "edge": 50e-12}
# gm_known.txt: i = a1 v + a2 v^2 + a3 v^3 + a5 v^5 over +-0.15 V in 5 mV steps
A1, A2, A3, A5 = 9.5e-3, 2.0e-4, -1.4e-2, 0.05


# ---- the transfer's polynomial ----------------------------------------------------

def test_transfer_known_terms():
    sweep = fit.read_table(CASES / "gm_known.txt", "v-sweep")
    a1, a2, a3 = fit.transfer(sweep["v-sweep"], sweep["i_rf"])
    assert abs(a1 / A1 - 1) < 1e-4  # a factor of 2 (a1 of one side) is far outside
    assert abs(a2 / A2 - 1) < 1e-3  # a sign is far outside
    assert abs(a3 / A3 - 1) < 1e-3


def test_transfer_taylor_of_a_tanh():
    """A saturating pair, i = I tanh(v / V): a1 = I / V, a3 = -I / (3 V^3), a2 = 0."""
    big, knee = 2.6e-3, 0.27
    v = np.arange(-0.15, 0.1501, 0.005)
    a1, a2, a3 = fit.transfer(v, big * np.tanh(v / knee))
    assert abs(a1 / (big / knee) - 1) < 1e-4
    assert abs(a3 / (-big / (3 * knee ** 3)) - 1) < 0.01
    assert abs(a2) < 1e-9


def test_transfer_inverted_sense_fails():
    sweep = fit.read_table(CASES / "gm_known.txt", "v-sweep")
    with pytest.raises(MeasureError, match="wrong sense"):
        fit.transfer(sweep["v-sweep"], -sweep["i_rf"])


@pytest.mark.parametrize("case, message", [("gm_garbled.txt", "unreadable number"), ("gm_absent.txt", "no record")])
def test_garbled_or_missing_sweep_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        fit.read_table(CASES / case, "v-sweep")


def test_sweep_with_a_step_fails():
    sweep = fit.read_table(CASES / "gm_step.txt", "v-sweep")
    with pytest.raises(MeasureError, match="polynomial"):
        fit.transfer(sweep["v-sweep"], sweep["i_rf"])


def test_sweep_of_another_record_fails():
    with pytest.raises(MeasureError, match="first column"):
        fit.read_table(CASES / "gm_known.txt", "time")


@pytest.mark.parametrize("v", [np.arange(0.0, 0.15, 0.005), np.arange(-0.05, 0.15, 0.005), np.arange(-0.15, 0.15, 0.05)])
def test_sweep_off_centre_or_short_fails(v):
    with pytest.raises(MeasureError):
        fit.transfer(v, A1 * v)


# ---- load, commutation, intercepts ------------------------------------------------

def test_load_known_rc():
    rl, c_if = 900.0, 1.4e-12
    y = [1 / (2 * rl) + 1j * math.pi * f * c_if for f in (25e6, 75e6)]  # 1/(2 rl) + j w c_if / 2
    got = fit.load(25e6, y[0], 75e6, y[1])
    assert abs(got[0] / rl - 1) < 1e-9 and abs(got[1] / c_if - 1) < 1e-9


def test_load_of_no_capacitor_fails():
    with pytest.raises(MeasureError):
        fit.load(25e6, 1e-3 + 0j, 75e6, 1e-3 - 1e-4j)


def test_share_of_a_hard_switch_is_one():
    rl, c_if, f, i = 900.0, 1.4e-12, 50e6, 50e-6
    v_if = (2 / math.pi) * 2 * i / abs(1 / rl + 2j * math.pi * f * c_if)
    assert abs(fit.share(v_if, rl, c_if, f, i) - 1) < 1e-12


def test_tanh_of_the_lo_known_ends():
    assert abs(fit.k_sw(1e-6, **LO) - 1) < 1e-3  # a hard switch of the trapezoid: a square wave
    # a soft one is the trapezoid itself over v_sw: its fundamental is (4/pi) A sinc(pi tr / T)
    x = math.pi * LO["edge"] / LO["period"]
    want = LO["amplitude"] / 30.0 * math.sin(x) / x
    assert abs(fit.k_sw(30.0, **LO) / want - 1) < 1e-3


def test_v_sw_round_trip_and_range():
    for v_sw in (0.02, 0.1, 0.3, 1.0):
        assert abs(fit.v_sw_for(fit.k_sw(v_sw, **LO), **LO) / v_sw - 1) < 1e-5
    with pytest.raises(MeasureError, match="beyond"):
        fit.v_sw_for(1.2, **LO)


def test_iip3_and_b2_known():
    # A^2 = (4/3) 0.01 / 0.1 = 0.1333 V^2: 0.1333 / 200 ohm = 0.667 mW = -1.761 dBm
    assert abs(fit.iip3_dbm(0.01, -0.1) - 10 * math.log10(4 / 3 * 0.1 / 200 / 1e-3)) < 1e-12
    assert abs(fit.iip3_dbm(0.01, -0.1) + 1.761) < 1e-3
    # +40 dBm is 44.72 V peak in 100 ohm: b2 = 0.01 (2/pi) 0.8 / 44.72
    assert abs(fit.b2(0.01, 0.8, 40.0) / (0.01 * 2 / math.pi * 0.8 / math.sqrt(2000)) - 1) < 1e-12


def test_intercepts_through_the_two_tone_measure(record):
    """IF products as the model's equations give them, read by meas.twotone: it returns the set
    IIP3 (from a1, a3) and IIP2 (from b2) within 0.1 dB."""
    a1, a3, share, iip2 = 0.0097, -0.0142, 0.77, 43.7
    gain = (2 / math.pi) * share * 890 * 0.957  # (2/pi) k_sw rl a_sf, V/A
    amp, b2 = 0.025, fit.b2(a1, share, iip2)
    t = uneven_time(0.35e-6)
    runs = []
    for name, s in (("a", 1.0), ("b", -1.0)):
        w = lambda f: np.cos(2 * np.pi * f * t)
        port = amp * (s * w(2.408e9) + w(2.412e9))
        out = gain * a1 * amp * (s * w(8e6) + w(12e6))
        out += gain * 0.75 * a3 * amp ** 3 * (w(4e6) + s * w(16e6))  # 2 f1 - f2 even in s, 2 f2 - f1 odd
        out += s * b2 * amp ** 2 * 890 * 0.957 * w(4e6)  # f2 - f1, uncommutated
        runs.append(read_record(record(f"twotone_{name}.txt", {"time": t, "port": port, "vif": out})))
    got = twotone.figures(*runs)
    assert abs(got["iip3_dbm"] - fit.iip3_dbm(a1, a3)) < 0.1
    assert abs(got["iip2_dbm"] - iip2) < 0.1
    assert abs(got["pin_dbm"] - dbm_100(amp)) < 0.01


# ---- the IF's odd term, the total cubic, the worst sample ----------------------------

def if_pair(c3, gain, x_peak, delay=1e-9, invert_b=True):
    """IF records of two tones (8 and 12 MHz, peak x_peak each) through gain (x + c3 x^3), run b
    with the 8 MHz tone inverted, delayed as an IF pole would; the port holds the RF tones."""
    t = uneven_time(0.35e-6)
    runs = {}
    for name, s in (("a", 1.0), ("b", -1.0 if invert_b else 1.0)):
        w = lambda f, phase=0.0: np.cos(2 * np.pi * f * (t - delay) + phase)
        x = x_peak * (s * w(8e6, 0.3) + w(12e6, -1.1))
        port = 0.014 * (s * np.cos(2 * np.pi * 2.408e9 * t) + np.cos(2 * np.pi * 2.412e9 * t))
        runs[name] = {"time": t, "port": port, "vif": gain * (x + c3 * x ** 3)}
    return runs


def if_bins(runs, record):
    return [twotone.bins(read_record(record(f"pair_{name}.txt", runs[name])), twotone.WINDOW)[1] for name in "ab"]


@pytest.mark.parametrize("c3", [-0.4, 0.25])
def test_cubic_known_term_and_sign(record, c3):
    a, b = if_bins(if_pair(c3, 0.95, 0.03), record)
    got = fit.cubic(a, b, 0.95)
    assert abs(got / c3 - 1) < 0.01  # a factor of 2 or a swapped sign is far outside


def test_cubic_referred_through_the_gain(record):
    """The same c3 behind a gain of 0.5: read as if behind a gain of 1, the output's IM3 / F^3 gives
    c3 / 0.5^2, four times it."""
    a, b = if_bins(if_pair(-0.4, 0.5, 0.03), record)
    assert abs(fit.cubic(a, b, 0.5) / -0.4 - 1) < 0.01
    assert abs(fit.cubic(a, b, 1.0) / -1.6 - 1) < 0.01


def test_cubic_of_a_pair_not_inverted_fails(record):
    a, b = if_bins(if_pair(-0.4, 0.95, 0.03, invert_b=False), record)
    with pytest.raises(MeasureError, match="not inverted"):
        fit.cubic(a, b, 0.95)


def test_cubic_in_quadrature_or_garbled_fails():
    a = {"f1": 1.0, "f2": 1.0, "low": 0.01j, "high": 0.01j}
    b = {"f1": -1.0, "f2": 1.0, "low": 0.01j, "high": -0.01j}
    with pytest.raises(MeasureError, match="not in phase"):
        fit.cubic(a, b, 1.0)
    with pytest.raises(MeasureError, match="complex tones"):
        fit.cubic({k: v for k, v in a.items() if k != "high"}, b, 1.0)
    with pytest.raises(MeasureError, match="complex tones"):
        fit.cubic(a | {"low": "n/a"}, b, 1.0)
    with pytest.raises(MeasureError, match="gain"):
        fit.cubic(a, b, 0.0)


def test_stage_cubic_from_the_fit_records(tmp_path):
    """bench.stage_cubic reads stage{k}_a/b.txt as circuit c writes them: c3 at v_x and the swing."""
    for name, columns in if_pair(-0.4, 0.95, 0.03).items():
        write_record(tmp_path / f"stage0_{name}.txt", columns)
    c3, swing = bench.stage_cubic(tmp_path, 0, 0.95)
    assert abs(c3 / -0.4 - 1) < 0.01
    assert abs(swing / 0.03 - 1) < 0.01  # each tone's peak at v_x, not at the pins (0.95 x)
    with pytest.raises(MeasureError, match="no record"):
        bench.stage_cubic(tmp_path, 1, 0.95)


def test_a3_total_known():
    # (900 (2/pi) 0.8)^2 0.01^3 = 458.366^2 1e-6 = 0.2100995: -0.014 - 0.4 x 0.2100995 = -0.0980398
    assert abs(fit.a3_total(0.01, -0.014, -0.4, 900.0, 0.8) - (-0.0980398)) < 1e-6
    assert abs(fit.a3_total(0.01, -0.014, 0.0, 900.0, 0.8) - (-0.014)) < 1e-15
    assert fit.a3_total(0.01, -0.014, 0.04, 900.0, 0.8) > -0.014  # an expansive c3 takes from a3
    with pytest.raises(MeasureError):
        fit.a3_total(0.01, -0.014, -0.4, 0.0, 0.8)


def test_model_iip3_through_the_two_tone_measure(record):
    """The model's IF with both cubics, a3 in the pair and c3 at v_x, read by meas.twotone: it
    returns the IIP3 of a3_total within 0.15 dB."""
    a1, a3, c3, share, rl, a_sf = 0.0097, -0.0142, -0.38, 0.77, 890.0, 0.957
    g = rl * (2 / math.pi) * share  # v_x over i_rf, at the IF
    amp = 0.014
    t = uneven_time(0.35e-6)
    runs = []
    for name, s in (("a", 1.0), ("b", -1.0)):
        w = lambda f: np.cos(2 * np.pi * f * t)
        port = amp * (s * w(2.408e9) + w(2.412e9))
        vx = g * (a1 * amp * (s * w(8e6) + w(12e6)) + 0.75 * a3 * amp ** 3 * (w(4e6) + s * w(16e6)))
        runs.append(read_record(record(f"model_{name}.txt", {"time": t, "port": port, "vif": a_sf * (vx + c3 * vx ** 3)})))
    got = twotone.figures(*runs)
    want = fit.iip3_dbm(a1, fit.a3_total(a1, a3, c3, rl, share))
    assert want < fit.iip3_dbm(a1, a3) - 5  # c3 carries most of it, as in the IP
    assert abs(got["iip3_dbm"] - want) < 0.15


@pytest.mark.parametrize("samples, key", [({1: (51.6, -0.004), 4: (47.6, -0.0094), 6: (52.0, 0.002)}, 4),
                                          ({6: (52.0, 0.002), 4: (47.6, -0.0094), 1: (51.6, -0.004)}, 4),
                                          ({1: (47.6, -0.0094), 4: (51.6, -0.004)}, 1),
                                          ({4: (51.6, -0.004), 1: (47.6, -0.0094)}, 1)])
def test_worst_sample_in_either_order(samples, key):
    got = fit.worst(samples)
    assert got[0] == key and got[1] == samples[key][0] and got[2] == samples[key][1]


@pytest.mark.parametrize("samples", [{}, {1: (float("nan"), 0.0)}, {1: ("47.6", 0.0)}, {1: (47.6,)}, {1: (47.6, 0.0), 2: (None, 0.0)}])
def test_worst_of_no_or_garbled_samples_fails(samples):
    with pytest.raises(MeasureError):
        fit.worst(samples)


# ---- the mismatch sample's header and the fit's range ------------------------------

HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /kit/parameters_fet_tt.spice
.option seed=1 
.temp 27
.param vdd=1.8
"""


def test_sample_header_turns_mismatch_on_with_the_seed(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    got = bench.sample_header({"header": str(tmp_path / "header.spice")}, 5)
    assert ".param MC_MM_SWITCH=1\n" in got and ".option seed=5 \n" in got
    assert "MC_MM_SWITCH=0" not in got and ".option seed=1" not in got
    assert got.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0").replace("seed=5", "seed=1") == HEADER


@pytest.mark.parametrize("text", [HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"), HEADER.replace(".option seed=1 \n", ""),
                                  HEADER + ".param MC_MM_SWITCH=0\n", ""])
def test_sample_header_without_its_switch_or_seed_fails(tmp_path, text):
    (tmp_path / "header.spice").write_text(text)
    with pytest.raises(MeasureError, match="no mismatch sample"):
        bench.sample_header({"header": str(tmp_path / "header.spice")}, 5)


def test_extrapolated_known_edges():
    # -16 dBm a tone: 2 x 70.9 mV at the port, inside +-0.15 V; -15 dBm: 2 x 79.5 mV, outside
    assert not bench.extrapolated(-16.0, -30.0, 0.95, 1.0)
    assert bench.extrapolated(-15.0, -30.0, 0.95, 1.0)
    # an IF tone of -18 dBm is 56.30 mV at the pins, 59.26 mV at v_x with a_sf 0.95
    assert not bench.extrapolated(-30.0, -18.0, 0.95, 0.0594)
    assert bench.extrapolated(-30.0, -18.0, 0.95, 0.0592)
    assert bench.extrapolated(-30.0, -18.0, 1.9, 0.0295)  # a_sf twice: half the swing at v_x
    assert not bench.extrapolated(-30.0, -18.0, 1.9, 0.0297)
    with pytest.raises(MeasureError):
        bench.extrapolated(-30.0, -18.0, 0.95, 0.0)


def plots():
    spec = importlib.util.spec_from_file_location("plots", ROOT / "doc/plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_two_tone_record_read_for_the_plot():
    got = plots().sweep_columns(CASES / "two_tone_tt.csv", ["pin_dbm", "extrapolated", "ip_im3_dbm"])
    assert got == {"pin_dbm": [-40.0, -20.0], "extrapolated": [0.0, 1.0], "ip_im3_dbm": [-105.2, -44.9]}


@pytest.mark.parametrize("case, need", [("two_tone_garbled.csv", ["im3_dbm"]), ("two_tone_garbled.csv", ["iip3_dbm"]),
                                        ("two_tone_tt.csv", ["ip_hd2_dbm"]),
                                        ("two_tone_absent.csv", ["pin_dbm"])])
def test_two_tone_record_garbled_or_missing_fails(case, need):
    module = plots()
    with pytest.raises((module.RecordError, OSError)):
        module.sweep_columns(CASES / case, need)


# ---- the bench's decks -------------------------------------------------------------

def test_model_deck_keeps_the_stimulus_and_loads():
    kept = {line.split()[0].lower() for line in bench.model_lines(bench.netlist_lines(bench.CORE))}
    assert {"vrfp", "vrfn", "rrfp", "crfp", "vlop", "vlon", "rlop", "rlon", "cifp", "cifn", "rifl", "clre_p", "clat_p"} <= kept
    assert not kept & {"xtm", "xgc", "xib", "ibias", "ribs", "vdd", "cw_vbn"}


def test_copy_renames_nodes_and_sets_sources():
    lines = ["Vrfp rfps 0 SIN(0 14.142m 2.405G)", "Rrfp rfps rfpr 50", "Xgc rfp rfn lop lon ifcp ifcn sp sn vlo vbp vdd 0 gilbert_cell"]
    got = bench.copy(lines, "_k", {"Vrfp": "0"})
    assert got[0] == "Vrfp_k rfps_k 0 0"
    assert got[1] == "Rrfp_k rfps_k rfpr_k 50"
    assert got[2].startswith("Xgc_k rfp_k rfn_k") and got[2].endswith(" vdd_k 0 gilbert_cell")
    with pytest.raises(MeasureError, match="no source"):
        bench.copy(lines, "_k", {"Vlop": "0"})


def test_tone_decks_replace_conv_tone_with_the_pairs(tmp_path):
    lines = bench.netlist_lines(bench.CORE)
    env = {"header": "/h/header.spice", "netlist": "/h/cells.spice"}
    deck = bench.transistor_tones_deck(env, lines, [-30.0, -25.0], tmp_path / "header.spice")
    assert f".include {tmp_path / 'header.spice'}" in deck and "/h/header.spice" not in deck
    assert "14.142m 2.405G" not in deck  # conv's tone is gone
    assert "Vrf1p rfps rf2p SIN(0 {s1*amp} 2.408e+09)" in deck and "Vrf2n rf2n 0 SIN(0 {-amp} 2.412e+09)" in deck
    assert deck.count("\ntran 10p 0.3u 0.05u 10p") == 4 and deck.count("alterparam s1=-1") == 2
    assert "wrdata tone1_b.txt port vif" in deck and 'echo "fit_if_os1 = $&if_os1"' in deck
    # -25 dBm: 25.149 mV a side open-circuit, as benches/iip2.sp
    assert "alterparam amp=0.0251486" in deck and ".param s1=1 amp=0.0141421" in deck
    assert "Xgc rfp rfn lop lon ifcp ifcn" in deck


def test_stage_deck_drives_csp_csn_with_the_rf_at_zero():
    lines = bench.netlist_lines(bench.CORE)
    deck = bench.stage_deck({"header": "/h/header.spice", "netlist": "/h/cells.spice"}, lines, [69e-6, 218e-6])
    assert "Vrfp_k" not in deck and "Vrfp_c rfps_c 0 0" in deck and "Vrfn_c rfns_c 0 0" in deck
    assert "Ic1_c xgc_c.csn xgc_c.csp DC 0 SIN(0 {s1*amp} 2.408e+09)" in deck
    assert ".param s1=1 amp=6.9e-05" in deck and "alterparam amp=0.000218" in deck
    assert "wrdata stage1_b.txt port vif" in deck


def test_bench_without_signoff_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    out = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, capture_output=True, text=True, env=env)
    assert out.returncode == 1 and out.stdout == "" and "SIGNOFF_DIR" in out.stderr


# ---- the Verilog-A equations --------------------------------------------------------

@pytest.mark.skipif(not shutil.which("openvaf") or not shutil.which("ngspice"), reason="needs openvaf and ngspice")
@pytest.mark.parametrize("c3", [-0.4, 0.3])
def test_model_equations_at_dc(tmp_path, c3):
    """An operating point of the compiled model against its equations, by hand: c3 < 0 takes the
    tanh, c3 > 0 the polynomial; the offset sits past both."""
    osdi = tmp_path / "bielt_mixer.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/bielt_mixer.va"), "-o", str(osdi)], check=True, capture_output=True)
    p = {"a1": 0.0097, "a2": 0.002, "a3": -0.014, "v_sw": 0.2, "k_sw": 0.77, "iip2_dbm": 30.0, "rl": 900.0,
         "c_if": 1.4e-12, "c3": c3, "a_sf": 0.95, "v_if_cm": 0.7, "v_if_os": 0.01}
    v, v_lo = 0.05, 0.1
    (tmp_path / "dc.sp").write_text(f"""* the model at one operating point
Vrf rfp rfn {v}
Rrf rfn 0 1k
Vlo lop lon {v_lo}
Rlo lon 0 1k
.model m bielt_mixer {' '.join(f'{k}={x}' for k, x in p.items())}
N1 rfp rfn lop lon ifp ifn 0 m
.control
pre_osdi {osdi}
op
let d = v(ifp) - v(ifn)
let c = (v(ifp) + v(ifn)) / 2
let i_port = -i(vrf)
echo "dif = $&d"
echo "cm = $&c"
echo "iport = $&i_port"
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "dc.sp"], cwd=tmp_path, capture_output=True, text=True)
    got = dict(line.split(" = ") for line in done.stdout.split("\n") if line.startswith(("dif =", "cm =", "iport =")))
    i_rf = p["a1"] * v + p["a2"] * v ** 2 + p["a3"] * v ** 3
    i_if = i_rf * math.tanh(v_lo / p["v_sw"]) + fit.b2(p["a1"], p["k_sw"], p["iip2_dbm"]) * v ** 2
    v_x = p["rl"] * i_if  # 0.35 V: f's third-order term moves it by several per cent
    if c3 < 0:
        v_c = (-3 * c3) ** -0.5
        f_x = v_c * math.tanh(v_x / v_c)
    else:
        f_x = v_x + c3 * v_x ** 3
    assert abs(f_x / v_x - 1) > 0.01
    assert abs(float(got["dif"]) / (p["a_sf"] * f_x + p["v_if_os"]) - 1) < 1e-5  # echo prints 6 digits
    assert abs(float(got["cm"]) - p["v_if_cm"]) < 1e-6
    # the port: r_in / 2 = 50 ohm from each pin to vss; rfn also has the bench's 1 kohm to 0 V
    assert abs(float(got["iport"]) / (v / (50 + 1000 * 50 / 1050)) - 1) < 1e-5


def test_at_rf_scales_by_the_feedback_law():
    # a pair with g1 = 20 mS, g3 = -0.2 A/V^3 behind T = 1 at DC and T = 0.5 at the RF
    g1, g3 = 0.02, -0.2
    a1_dc, a3_dc = g1 / 2, g3 / 2 ** 4
    a1, a2, a3 = fit.at_rf(a1_dc, 1e-3, a3_dc, g1 / 1.5)
    assert abs(a1 - g1 / 1.5) < 1e-12
    assert abs(a3 - g3 / 1.5 ** 4) < 1e-12  # a linear scale would give 3.4 x too little
    assert abs(a2 - 1e-3 * (4 / 3) ** 3) < 1e-12
    # the same slope at DC and at the RF changes nothing, and a sign stays
    assert fit.at_rf(0.01, -2e-3, -0.05, 0.01) == (0.01, -2e-3, -0.05)
    assert fit.at_rf(0.01, 0.0, 0.05, 0.02)[2] == 0.05 * 16


def test_at_rf_fails_without_slopes():
    for a1_dc, g_rf in ((0.0, 0.01), (0.01, 0.0), (-0.01, 0.01)):
        with pytest.raises(MeasureError):
            fit.at_rf(a1_dc, 0.0, -0.05, g_rf)
