"""Known answers of the spot-defect campaign's enumeration, collapsing and arithmetic (tools/faults.py)."""
from pathlib import Path

import pytest

from tools import faults as F

CASES = Path(__file__).resolve().parent / "cases" / "faults"


def run(name, named=()):
    return F.campaign((CASES / name).read_text(), named)


def test_tiny_counts():
    sub, faults, classes, excluded = run("tiny.sp")
    # XMa and XMb: 6 pairs x (short, bridge) + 3 opens (no body open) + 2 gate pulls = 17
    # each; XR: 3 pairs x 2 + 2 opens = 8 (no gate); the dummy XMd is left out
    assert len(faults) == 42
    assert sum(f.kind == "short" for f in faults) == 15
    assert sum(f.kind == "bridge" for f in faults) == 15
    assert sum(f.kind == "open" for f in faults) == 8
    assert sum(f.kind == "open_pull_vss" for f in faults) == 2
    assert sum(f.kind == "open_pull_vdd" for f in faults) == 2
    assert [name for name, _ in excluded] == ["XMd"]
    # 6 node pairs x 2 kinds, the opens of XMa (= XMb's) d g s and XR's r0 r1, XMa's two pulls
    assert len(classes) == 19
    assert sum(len(c.members) for c in classes) == 42


def test_tiny_classes():
    _, faults, classes, _ = run("tiny.sp")
    by = {c.name: c for c in classes}
    # a short across a-c is one circuit on XMa, XMb (d-s) and XR (r0-r1)
    assert by["short_a_c"].members == ["XMa.short.d-s", "XMb.short.d-s", "XR.short.r0-r1"]
    assert by["bridge_a_vss"].members == ["XMa.bridge.d-b", "XMb.bridge.d-b", "XR.bridge.r0-b"]
    # units a and b are the same device on the same nodes (the continuation line read)
    assert by["open_XMa_g"].members == ["XMa.open.g", "XMb.open.g"]
    assert by["open_XR_r1"].members == ["XR.open.r1"]
    assert {f.id: f.klass for f in faults}["XMb.open.s"] == "open_XMa_s"
    assert not any(f.terminals == ("b",) for f in faults if f.kind == "open")


def test_swapped_terminals_are_their_own_class():
    _, faults, classes, _ = run("tiny_swapped.sp")
    assert len(faults) == 42
    assert len(classes) == 24
    klass = {f.id: f.klass for f in faults}
    assert klass["XMa.open.d"] != klass["XMb.open.d"]
    assert klass["XMa.open.g"] != klass["XMb.open.g"]
    assert klass["XMa.open_pull_vdd.g"] != klass["XMb.open_pull_vdd.g"]
    # the shorts still meet: XMb's d-s is across c-a
    assert klass["XMb.short.d-s"] == klass["XMa.short.d-s"] == "short_a_c"


def test_named_fault_collapses_with_an_equal_bridge():
    same = [{"name": "named_b_c", "a": "c", "b": "b", "ohm": 1000.0, "about": ""}]
    _, faults, classes, _ = run("tiny.sp", same)
    assert len(faults) == 43 and len(classes) == 19
    assert {f.id: f.klass for f in faults}["named_b_c"] == "bridge_b_c"
    other = [{"name": "named_b_c", "a": "b", "b": "c", "ohm": 115.0, "about": ""}]
    _, faults, classes, _ = run("tiny.sp", other)
    assert len(classes) == 20 and classes[-1].members == ["named_b_c"]


def test_faulted_copies_read_back_as_their_class():
    # what check_netlist does with a run's cells.spice, on the copies themselves
    for name in ("tiny.sp", "tiny_swapped.sp"):
        _, _, classes, _ = run(name)
        for c in classes:
            assert F.text_key(c.text) == c.key
    _, _, classes, _ = F.campaign((F.ROOT / "src" / "gilbert_core.sp").read_text())
    for c in classes:
        assert F.text_key(c.text) == c.key
        assert "Rflt" in c.text
    assert len(classes) == 97


def test_open_is_in_series():
    _, _, classes, _ = run("tiny.sp")
    text = {c.name: c.text for c in classes}["open_XR_r0"]
    assert "XR flt_open c vss sky130_fd_pr__res_high_po w=1 l=2" in text
    assert "Rflt flt_open a 1e+09" in text


GARBLES = [
    ("XMb a b c vss", "XMb a b c"),                         # a node short of the model's terminals
    ("sky130_fd_pr__res_high_po", "sky130_fd_pr__res_hgh_po"),  # an unknown model
    (".ends gilbert_core", ""),                              # no .ends
    (".ends gilbert_core", ".ends other"),                   # the wrong .ends
    ("XR a c vss", "XMa a c vss"),                           # an instance name twice
    ("L=2", "L 2"),                                          # a parameter without its key
    (".subckt gilbert_core", ".subckt gilbert_cor"),         # no such subcircuit
    ("XR a c vss", "VR a c vss"),                            # an element the campaign does not read
]


@pytest.mark.parametrize("old,new", GARBLES)
def test_garbled_netlists_fail(old, new):
    text = (CASES / "tiny.sp").read_text()
    assert old in text
    with pytest.raises(F.NetlistError):
        F.campaign(text.replace(old, new, 1))


def test_garbled_file_fails():
    with pytest.raises(F.NetlistError, match="3 nodes"):
        run("tiny_garbled.sp")


def rows(sig, tester, escape=None):
    escape = escape or [0 if t is not None else None for t in sig]
    return [{"sig": s, "tester": t, "diag": t, "escape": e} for s, t, e in zip(sig, tester, escape)]


def test_coverage_unequal_both_orders():
    sig = [1, 1, 1, 0, 0, 1, None]
    dc = [1, 0, 0, 1, 0, None, 0]
    a = F.coverage(rows(sig, dc))
    assert (a["faults"], a["sig_n"], a["sig_caught"], a["tester_n"], a["tester_caught"]) == (7, 6, 4, 6, 2)
    assert (a["both"], a["sig_only"], a["tester_only"], a["neither"], a["no_result"]) == (1, 2, 1, 1, 2)
    assert (a["either"], a["pair_n"]) == (4, 5)
    b = F.coverage(rows(dc, sig))
    assert (b["sig_n"], b["sig_caught"], b["tester_n"], b["tester_caught"]) == (6, 2, 6, 4)
    assert (b["both"], b["sig_only"], b["tester_only"], b["neither"], b["no_result"]) == (1, 1, 2, 1, 2)
    assert (b["either"], b["pair_n"]) == (4, 5)
    assert F.pct(a["sig_caught"], a["sig_n"]) == pytest.approx(66.6667, abs=1e-3)
    assert F.pct(b["sig_caught"], b["sig_n"]) == pytest.approx(33.3333, abs=1e-3)


def test_coverage_counts_each_member():
    # a class of 3 caught and a class of 1 missed: 75% of faults, not 50% of classes
    assert F.coverage(rows([1, 1, 1, 0], [0, 0, 0, 1]))["sig_caught"] == 3
    assert F.pct(3, 4) == 75.0


def test_coverage_escapes():
    # three misses: one escape, one that holds the gain, one without its gain (no result)
    c = F.coverage(rows([0, 0, 0, 1], [0, 1, 0, 0], [1, 0, None, 0]))
    assert (c["misses"], c["escapes"], c["escape_unknown"], c["no_result"]) == (3, 1, 1, 1)


def test_dc_compare():
    ref = {"v(a)": 1.0, "v(b)": 0.5, "v(m.x#body)": 0.0, "idd_ma": 4.0}
    assert F.dc_compare(ref, {"v(a)": 1.04, "v(b)": 0.5, "idd_ma": 4.1}) == (0, pytest.approx(0.04), "a", pytest.approx(0.025))
    assert F.dc_compare(ref, {"v(a)": 1.0, "v(b)": 0.44, "idd_ma": 4.0})[:3] == (1, pytest.approx(0.06), "b")
    assert F.dc_compare(ref, {"v(a)": 1.0, "v(b)": 0.5, "idd_ma": 4.3})[0] == 1
    assert F.dc_compare(ref, {"v(a)": 1.0, "v(b)": 0.5, "idd_ma": 4.0}, pins=["a"])[0] == 0
    with pytest.raises(F.RunError):
        F.dc_compare(ref, {"v(a)": 1.0, "idd_ma": 4.0})


RAW = """Title: * dc
Date: today
Plotname: Operating Point
Flags: real
No. Variables: 3
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\tidd_ma\tnotype
\t2\tv(xan.csp)\tvoltage
Values:
 0\t1.800000000000000e+00
\t3.960000000000000e+00
\t8.600000000000000e-01
"""


def test_read_raw(tmp_path):
    (tmp_path / "dc.raw").write_text(RAW)
    assert F.read_raw(tmp_path / "dc.raw") == {"v(vdd)": 1.8, "idd_ma": 3.96, "v(xan.csp)": 0.86}
    (tmp_path / "cut.raw").write_text(RAW[:-25])
    with pytest.raises(F.RunError):
        F.read_raw(tmp_path / "cut.raw")


def test_figures(tmp_path):
    (tmp_path / "post.log").write_text("pass = 0\nflagged = 1\nsig = 14\ndone_us = 1.94\n")
    assert F.read_figures(tmp_path / "post.log") == {"pass": 0, "flagged": 1, "sig": 14, "done_us": 1.94}
    with pytest.raises(F.RunError):
        F.read_figures(tmp_path / "none.log")


def test_named_fault_off_the_nets_fails():
    with pytest.raises(F.NetlistError, match="two nets"):
        run("tiny.sp", [{"name": "named_x", "a": "b", "b": "cc", "ohm": 115.0, "about": ""}])


def test_context_digest_follows_the_rest_of_the_circuit(tmp_path):
    # a class's result is reused only while the cells around the core and the benches are
    # unchanged: a changed parent cell changes the digest, the faulted core's own file not
    (tmp_path / "src").mkdir()
    (tmp_path / "src" / "gilbert_cell.sp").write_text("* cell\nXRLp vdd ifp vss res W=2 L=5.535\n")
    (tmp_path / "src" / "gilbert_core.sp").write_text("* core\n")
    first = F.context_digest(tmp_path)
    (tmp_path / "src" / "gilbert_core.sp").write_text("* core, faulted\n")
    assert F.context_digest(tmp_path) == first
    (tmp_path / "src" / "gilbert_cell.sp").write_text("* cell\nXRLp vdd ifp vss res W=2 L=3.4\n")
    assert F.context_digest(tmp_path) != first


def test_context_digest_without_files_fails(tmp_path):
    with pytest.raises(F.NetlistError):
        F.context_digest(tmp_path)


# ---- gate pulls ------------------------------------------------------------------------

def test_gate_pull_netlists():
    _, faults, classes, _ = run("tiny.sp")
    by = {c.name: c for c in classes}
    assert by["open_pull_vss_XMa_g"].members == ["XMa.open_pull_vss.g", "XMb.open_pull_vss.g"]
    vdd = by["open_pull_vdd_XMa_g"]
    lines = vdd.text.split("\n")
    # the gate cut, the 1 Gohm kept, 100 kohm to the supply reached as a global node
    assert ".global vdd" in lines
    assert lines.index(".global vdd") < lines.index(".subckt gilbert_core a b c vss")
    assert "XMa a flt_open c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1" in lines
    assert "Rflt flt_open b 1e+09" in lines and "Rpull flt_open vdd 100000" in lines
    assert vdd.pull == "vdd" and vdd.key[-1] == ("global", "vdd")
    vss = by["open_pull_vss_XMa_g"]
    assert "Rpull flt_open vss 100000" in vss.text and ".global" not in vss.text and vss.pull == "vss"
    # the plain open, the two pulls: three circuits
    assert len({by["open_XMa_g"].key, vss.key, vdd.key}) == 3
    # only gates are pulled: no pull on XR or on a drain
    assert {f.terminals for f in faults if f.kind in F.PULLS} == {("g",)}
    assert not any(f.device == "XR" for f in faults if f.kind in F.PULLS)


def test_gate_pulls_of_the_core():
    _, faults, classes, _ = F.campaign((F.ROOT / "src" / "gilbert_core.sp").read_text())
    pulls = [f for f in faults if f.kind in F.PULLS]
    assert len(pulls) == 24  # 12 MOS gates (dummies left out) x 2 rails
    assert len({f.klass for f in pulls}) == 12  # units a and b alike
    assert {c.pull for c in classes} == {"", "vss", "vdd"}


def test_gate_pull_without_its_global_is_another_netlist(tmp_path):
    _, _, classes, _ = run("tiny.sp")
    vdd = {c.name: c for c in classes}["open_pull_vdd_XMa_g"]
    (tmp_path / "cells.spice").write_text("* The cells\n" + vdd.text)
    F.check_netlist(tmp_path, vdd)
    (tmp_path / "cells.spice").write_text("* The cells\n" + vdd.text.replace(".global vdd", ""))
    with pytest.raises(F.RunError, match="not the netlist"):
        F.check_netlist(tmp_path, vdd)


def test_gate_pull_on_a_core_with_a_vdd_node_fails():
    text = (CASES / "tiny.sp").read_text().replace("XR a c vss", "XR a vdd vss")
    with pytest.raises(F.NetlistError, match="global"):
        F.campaign(text, ())


def test_pull_check():
    fc = F.FaultClass("p", (), "", "", pull="vdd")
    F.pull_check(fc, {F.PULL_PROBE: 1.7951, "v(vdd)": 1.8})
    with pytest.raises(F.RunError, match="not at vdd"):
        F.pull_check(fc, {F.PULL_PROBE: 1.14, "v(vdd)": 1.8})  # a local node left at the gate's net
    with pytest.raises(F.RunError, match="lacks"):
        F.pull_check(fc, {"v(vdd)": 1.8})
    low = F.FaultClass("p", (), "", "", pull="vss")
    F.pull_check(low, {F.PULL_PROBE: 0.0049, "v(vdd)": 1.8})
    with pytest.raises(F.RunError):
        F.pull_check(low, {F.PULL_PROBE: 0.0151, "v(vdd)": 1.8})
    F.pull_check(F.FaultClass("o", (), "", ""), {})  # no pull, nothing read


# ---- the tester's DC windows ---------------------------------------------------------------

def good(ifp, idd, ifn=None):
    run = {f"v({p})": 0.0 for p in F.PINS}
    run.update({"v(ifp)": ifp, "v(ifn)": ifp if ifn is None else ifn, F.IDD: idd})
    return run


def test_windows_known_answers_both_orders():
    runs = {"tt": good(0.70, 3.96), "ss_cold": good(0.37, 3.78), "ff_cold": good(0.94, 4.10)}
    w = F.make_windows(runs)
    lo, hi, lo_run, hi_run = w["v(ifp)"]
    assert (lo, hi) == (pytest.approx(0.369), pytest.approx(0.941)) and (lo_run, hi_run) == ("ss_cold", "ff_cold")
    assert w[F.IDD][:2] == [pytest.approx(3.77), pytest.approx(4.11)]
    assert w["v(lop)"][:2] == [pytest.approx(-1e-3), pytest.approx(1e-3)]  # the guard alone
    back = F.make_windows(dict(reversed(list(runs.items()))))
    assert back == w
    eps = 1e-6
    for value, flagged in ((0.369 + eps, 0), (0.369 - eps, 1), (0.941 - eps, 0), (0.941 + eps, 1)):
        assert F.tester_dc(w, good(value, 3.96))[0] == flagged, value
    for value, flagged in ((3.77 + eps, 0), (3.77 - eps, 1), (4.11 - eps, 0), (4.11 + eps, 1)):
        assert F.tester_dc(w, good(0.7, value))[0] == flagged, value
    # two out: the farthest (by its guard) first, whichever is first in the run
    flag, out = F.tester_dc(w, good(0.9415, 3.0))
    assert flag == 1 and [o[0] for o in out] == [F.IDD, "v(ifp)", "v(ifn)"]  # good() moves both IF pins
    flag, out = F.tester_dc(w, good(0.2, 4.111))
    assert [o[0] for o in out] == ["v(ifp)", "v(ifn)", F.IDD]
    assert F.outside_text(out) == "ifp -169 mV, ifn -169 mV, idd_ma +0.001 mA"


def test_windows_of_a_missing_or_garbled_run_fail():
    with pytest.raises(F.RunError):
        F.make_windows({})
    bad = good(0.7, 3.96)
    del bad["v(ibias)"]
    with pytest.raises(F.RunError, match="ibias"):
        F.make_windows({"tt": good(0.7, 3.96), "ss_hot": bad})
    with pytest.raises(F.RunError, match="idd"):
        F.make_windows({"tt": good(0.7, float("nan"))})
    w = F.make_windows({"tt": good(0.7, 3.96)})
    with pytest.raises(F.RunError, match="idd"):
        F.tester_dc(w, {k: v for k, v in good(0.7, 3.96).items() if k != F.IDD})


def window_record(n=F.WINDOW_SAMPLES):
    runs = {c: good(0.7, 3.96) for c in F.WINDOW_CORNERS}
    runs.update({f"tt_sample_{k}": good(0.7, 3.9 + k / 1000) for k in range(1, n + 1)})
    return {"runs": runs}


def test_window_runs_every_corner_and_sample():
    assert F.check_window_runs(window_record())["seeds"] == list(range(1, 21))
    with pytest.raises(F.RunError, match="not the 4 corners and 20 samples"):
        F.check_window_runs(window_record(19))
    short = window_record()
    del short["runs"]["ss_cold"]
    with pytest.raises(F.RunError):
        F.check_window_runs(short)
    same = window_record()
    for k in range(1, 21):
        same["runs"][f"tt_sample_{k}"][F.IDD] = 3.96
    with pytest.raises(F.RunError, match="mismatch"):
        F.check_window_runs(same)


# ---- escapes and results ---------------------------------------------------------------

def test_escape_rule():
    assert F.escape_of(0, 7.99, 8.0) == 1
    assert F.escape_of(0, 8.0, 8.0) == 0  # the row holds at its minimum
    assert F.escape_of(0, 8.01, 8.0) == 0
    assert F.escape_of(1, 2.0, 8.0) == 0  # flagged by the signature: no escape
    assert F.escape_of(1, None, 8.0) == 0
    for gain in (None, float("nan"), "7.5"):
        with pytest.raises(F.RunError, match="without its gain"):
            F.escape_of(0, gain, 8.0)
    with pytest.raises(F.RunError):
        F.escape_of(None, 7.0, 8.0)


def test_escape_limit_from_the_locked_row():
    limit, corners = F.limits()
    assert limit == 8.0
    assert set(F.WINDOW_CORNERS) <= set(corners) and F.ESCAPE_CORNER in corners


def whole(passed, ss=7.5):
    res = {"bist": {"pass": passed, "flagged": 1 - passed, "sig": 14 if passed else 0, "done": 1},
           "dc": good(0.7, 3.96), "seconds": {}}
    if passed:
        res["conv"] = {"gain_db": 9.0, "idd_ma": 3.9, "if_mv": 40.0}
        res["conv_ss_hot"] = {"gain_db": ss, "idd_ma": 3.8, "if_mv": 30.0}
    return res


def test_result_problem():
    assert F.result_problem(whole(1)) == "" and F.result_problem(whole(0)) == ""
    miss = whole(1)
    del miss["conv_ss_hot"]
    assert "conv_ss_hot" in F.result_problem(miss)
    garbled = whole(1)
    garbled["conv_ss_hot"]["gain_db"] = "n/a"
    assert F.result_problem(garbled)
    assert F.result_problem({"dc": {}}).startswith("a garbled result")
    caught = whole(0)
    assert F.result_problem(caught, reference=True) == "no gain from conv"  # the fault-free needs both gains


def test_missing_or_garbled_result_is_no_result(tmp_path, monkeypatch):
    _, faults, classes, _ = run("tiny.sp")
    monkeypatch.setattr(F, "class_dir", lambda name: tmp_path / name)
    monkeypatch.setattr(F, "context_digest", lambda root=None: "context")
    free = F.FaultClass(F.FREE, (), "", "no fault", [F.FREE])
    a, b, c = classes[:3]
    for fc, res in ((free, whole(1, ss=11.0)), (a, whole(1)), (b, whole(1))):
        (tmp_path / fc.name).mkdir()
        (tmp_path / fc.name / "dc.json").write_text(F.json.dumps(res.pop("dc")))
        (tmp_path / fc.name / "result.json").write_text(F.json.dumps(dict(res, digest=fc.digest)))
    # b lost its gain at ss_hot; c's result file is cut short
    text = F.json.loads((tmp_path / b.name / "result.json").read_text())
    del text["conv_ss_hot"]
    (tmp_path / b.name / "result.json").write_text(F.json.dumps(text))
    (tmp_path / c.name).mkdir()
    (tmp_path / c.name / "result.json").write_text('{"digest": "' + c.digest + '", "bist": {')
    results = F.load_results(classes, free)
    assert results[F.FREE]["status"] == "done" and results[a.name]["status"] == "done"
    assert results[b.name]["status"] == "no result" and "conv_ss_hot" in results[b.name]["why"]
    assert results[c.name]["status"] == "no result" and "garbled" in results[c.name]["why"]
    assert F.finished(b) is None and F.finished(c) is None  # run again by the next run

    # the rows: a is a miss under 8 dB at ss_hot (an escape); b and c are no result
    windows = F.make_windows(window_record()["runs"])
    rows = F.fault_rows(faults, classes, results, results[F.FREE]["dc"], windows, 8.0)
    by = {r["class"]: r for r in rows}
    assert (by[a.name]["sig"], by[a.name]["tester"], by[a.name]["escape"]) == (0, 0, 1)
    assert by[b.name]["status"] == by[c.name]["status"] == "no result"
    cov = F.coverage([r for r in rows if r["status"] != "not run"])
    assert (cov["misses"], cov["escapes"]) == (len(a.members), len(a.members))

    # the summary: the escape listed with its gains, and no re-reading called an attempt
    record = dict(window_record(), windows=windows, seeds=list(range(1, 21)), commit="abc", date="2026-12-26")
    path = tmp_path / "summary.md"
    F.write_summary(path, faults, classes, [], results, rows, "stamp", "tt", record, 8.0)
    text = path.read_text()
    assert f"Escapes ({len(a.members)})" in text
    assert f"| {a.members[0]} | {a.name} | 01110 | 0 | 9.0 | 7.5 |" in text
    assert "attempt" not in text.lower()
    assert "verdict" not in text
    assert "internal-node diagnostic is no tester's test" in text


def test_context_digest_reads_only_the_configuration_it_copies(tmp_path):
    (tmp_path / "src").mkdir()
    (tmp_path / "src" / "gilbert_cell.sp").write_text("* cell\n")
    (tmp_path / "signoff").mkdir()
    cfg = tmp_path / "signoff" / "bielt.toml"
    body = ('[library]\ncells = ["gilbert_core"]\nschematic = "src/{cell}.sp"\n'
            '[[bench]]\nname = "bist"\ndeck = "benches/bist.sp"\n'
            '[[bench]]\nname = "conv"\ndeck = "benches/conv.sp"\n'
            '[[spec]]\nname = "row"\nabout = "words"\n')
    cfg.write_text(body)
    first = F.context_digest(tmp_path)
    cfg.write_text(body.replace('about = "words"', 'about = "other words"'))
    assert F.context_digest(tmp_path) == first
    cfg.write_text(body.replace('deck = "benches/conv.sp"', 'deck = "benches/conv2.sp"'))
    assert F.context_digest(tmp_path) != first
    cfg.write_text(body.replace('name = "conv"', 'name = "conv_other"'))
    with pytest.raises(F.NetlistError, match="conv"):
        F.context_digest(tmp_path)


def test_a_context_change_during_a_class_voids_it(tmp_path, monkeypatch):
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    (run_dir / "dc.raw").write_text(RAW)
    (run_dir / "post.log").write_text("pass = 0\nflagged = 1\nsig = 0\ndone_us = 1.94\n")
    monkeypatch.setattr(F, "class_dir", lambda name: tmp_path)
    monkeypatch.setattr(F, "sim", lambda *args, **kw: (run_dir, 1.0))
    monkeypatch.setattr(F, "git_state", lambda: ("abc", False))
    fc = F.FaultClass("c", (), "", "")
    monkeypatch.setattr(F, "context_digest", lambda root=None: "same")
    assert F.run_class(fc, None, "tt", always_conv=False)["bist"]["pass"] == 0
    assert (tmp_path / "result.json").is_file()
    (tmp_path / "result.json").unlink()
    seen = []
    monkeypatch.setattr(F, "context_digest", lambda root=None: seen.append(1) or f"edit {len(seen)}")
    with pytest.raises(F.RunError, match="changed during"):
        F.run_class(fc, None, "tt", always_conv=False)
    assert not (tmp_path / "result.json").exists()


def test_if_difference_window_both_orders():
    # good parts: the pair's difference -12.8 .. +8.5 mV while each pin spans 0.37 .. 0.94 V
    runs = {"tt": good(0.70, 3.96, 0.7128), "s19": good(0.70, 3.96, 0.6915), "ss_cold": good(0.37, 3.78),
            "ff_cold": good(0.94, 4.10)}
    for order in (runs, dict(reversed(list(runs.items())))):
        w = F.make_windows(order)
        lo, hi, lo_run, hi_run = w[F.DIFF]
        assert (lo, hi) == (pytest.approx(-0.0138), pytest.approx(0.0095)) and (lo_run, hi_run) == ("tt", "s19")
        # both pins inside their windows, 341 mV apart: only the difference flags it, either way round
        for ifp, ifn in ((0.856, 0.515), (0.515, 0.856)):
            flag, out = F.tester_dc(w, good(ifp, 3.96, ifn))
            assert flag == 1 and [o[0] for o in out] == [F.DIFF]
        eps = 1e-6
        for diff, flagged in ((-0.0138 + eps, 0), (-0.0138 - eps, 1), (0.0095 - eps, 0), (0.0095 + eps, 1)):
            assert F.tester_dc(w, good(0.7 + diff, 3.96, 0.7))[0] == flagged, diff
    out = F.tester_dc(F.make_windows(runs), good(0.856, 3.96, 0.515))[1]
    assert F.outside_text(out) == "ifp-ifn +331.5 mV"


def test_if_difference_needs_both_pins():
    run = good(0.7, 3.96)
    del run["v(ifn)"]
    with pytest.raises(F.RunError, match="ifn"):
        F.make_windows({"tt": good(0.7, 3.96), "ss_hot": run})
    w = F.make_windows({"tt": good(0.7, 3.96)})
    with pytest.raises(F.RunError, match="ifn"):
        F.tester_dc(w, run)
