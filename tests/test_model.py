"""Known answers of the behavioural model's fit, intercepts, decks and equations (model/)."""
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
from tests.conftest import uneven_time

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


# ---- the bench's decks -------------------------------------------------------------

def test_model_deck_keeps_the_stimulus_and_loads():
    kept = {line.split()[0].lower() for line in bench.model_lines(bench.netlist_lines(bench.CORE))}
    assert {"vrfp", "vrfn", "rrfp", "crfp", "vlop", "vlon", "rlop", "rlon", "cifp", "cifn", "rifl", "clre_p", "clat_p"} <= kept
    assert not kept & {"xtm", "xgc", "xib", "ibias", "ribs", "vdd", "cw_vbn"}


def test_copy_renames_nodes_and_sets_sources():
    lines = ["Vrfp rfps 0 SIN(0 14.142m 2.405G)", "Rrfp rfps rfpr 50", "Xgc rfp rfn lop lon ifcp ifcn sp sn vrf vlo vbp vdd 0 gilbert_cell"]
    got = bench.copy(lines, "_k", {"Vrfp": "0"})
    assert got[0] == "Vrfp_k rfps_k 0 0"
    assert got[1] == "Rrfp_k rfps_k rfpr_k 50"
    assert got[2].startswith("Xgc_k rfp_k rfn_k") and got[2].endswith(" vdd_k 0 gilbert_cell")
    with pytest.raises(MeasureError, match="no source"):
        bench.copy(lines, "_k", {"Vlop": "0"})


def test_bench_without_signoff_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    out = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, capture_output=True, text=True, env=env)
    assert out.returncode == 1 and out.stdout == "" and "SIGNOFF_DIR" in out.stderr


# ---- the Verilog-A equations --------------------------------------------------------

@pytest.mark.skipif(not shutil.which("openvaf") or not shutil.which("ngspice"), reason="needs openvaf and ngspice")
def test_model_equations_at_dc(tmp_path):
    """An operating point of the compiled model against its equations, by hand."""
    osdi = tmp_path / "bielt_mixer.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/bielt_mixer.va"), "-o", str(osdi)], check=True, capture_output=True)
    p = {"a1": 0.0097, "a2": 0.002, "a3": -0.014, "v_sw": 0.2, "k_sw": 0.77, "iip2_dbm": 30.0, "rl": 900.0,
         "c_if": 1.4e-12, "a_sf": 0.95, "v_if_cm": 0.7, "v_if_os": 0.01}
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
    i_if = i_rf * math.tanh(v_lo / p["v_sw"]) + fit.b2(p["a1"], p["k_sw"], p["iip2_dbm"]) * v ** 2 + p["v_if_os"] / (p["a_sf"] * p["rl"])
    assert abs(float(got["dif"]) / (p["a_sf"] * p["rl"] * i_if) - 1) < 1e-5  # echo prints 6 digits
    assert abs(float(got["cm"]) - p["v_if_cm"]) < 1e-6
    # the port: r_in / 2 = 50 ohm from each pin to vss; rfn also has the bench's 1 kohm to 0 V
    assert abs(float(got["iport"]) / (v / (50 + 1000 * 50 / 1050)) - 1) < 1e-5
