"""Known answers of the spot-defect campaign's enumeration, collapsing and arithmetic (tools/faults.py)."""
from pathlib import Path

import pytest

from tools import faults as F

CASES = Path(__file__).resolve().parent / "cases" / "faults"


def run(name, named=()):
    return F.campaign((CASES / name).read_text(), named)


def test_tiny_counts():
    sub, faults, classes, excluded = run("tiny.sp")
    # XMa and XMb: 6 pairs x (short, bridge) + 3 opens (no body open) = 15 each;
    # XR: 3 pairs x 2 + 2 opens = 8; the dummy XMd is left out
    assert len(faults) == 38
    assert sum(f.kind == "short" for f in faults) == 15
    assert sum(f.kind == "bridge" for f in faults) == 15
    assert sum(f.kind == "open" for f in faults) == 8
    assert [name for name, _ in excluded] == ["XMd"]
    # 6 node pairs x 2 kinds, and the opens of XMa (= XMb's) d g s and XR's r0 r1
    assert len(classes) == 17
    assert sum(len(c.members) for c in classes) == 38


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
    assert len(faults) == 38
    assert len(classes) == 20
    klass = {f.id: f.klass for f in faults}
    assert klass["XMa.open.d"] != klass["XMb.open.d"]
    assert klass["XMa.open.g"] != klass["XMb.open.g"]
    # the shorts still meet: XMb's d-s is across c-a
    assert klass["XMb.short.d-s"] == klass["XMa.short.d-s"] == "short_a_c"


def test_named_fault_collapses_with_an_equal_bridge():
    same = [{"name": "named_b_c", "a": "c", "b": "b", "ohm": 1000.0, "about": ""}]
    _, faults, classes, _ = run("tiny.sp", same)
    assert len(faults) == 39 and len(classes) == 17
    assert {f.id: f.klass for f in faults}["named_b_c"] == "bridge_b_c"
    other = [{"name": "named_b_c", "a": "b", "b": "c", "ohm": 115.0, "about": ""}]
    _, faults, classes, _ = run("tiny.sp", other)
    assert len(classes) == 18 and classes[-1].members == ["named_b_c"]


def test_faulted_copies_read_back_as_their_class():
    # what check_netlist does with a run's cells.spice, on the copies themselves
    for name in ("tiny.sp", "tiny_swapped.sp"):
        _, _, classes, _ = run(name)
        for c in classes:
            assert F.fault_free_key(F.parse_subckt(c.text)) == c.key
    _, _, classes, _ = F.campaign((F.ROOT / "src" / "gilbert_core.sp").read_text())
    for c in classes:
        assert F.fault_free_key(F.parse_subckt(c.text)) == c.key
        assert "Rflt" in c.text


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


def rows(sig, dc):
    return [{"sig": s, "dc": d} for s, d in zip(sig, dc)]


def test_coverage_unequal_both_orders():
    sig = [1, 1, 1, 0, 0, 1, None]
    dc = [1, 0, 0, 1, 0, None, 0]
    a = F.coverage(rows(sig, dc))
    assert (a["faults"], a["sig_n"], a["sig_caught"], a["dc_n"], a["dc_caught"]) == (7, 6, 4, 6, 2)
    assert (a["both"], a["sig_only"], a["dc_only"], a["neither"], a["no_result"]) == (1, 2, 1, 1, 2)
    b = F.coverage(rows(dc, sig))
    assert (b["sig_n"], b["sig_caught"], b["dc_n"], b["dc_caught"]) == (6, 2, 6, 4)
    assert (b["both"], b["sig_only"], b["dc_only"], b["neither"], b["no_result"]) == (1, 1, 2, 1, 2)
    assert F.pct(a["sig_caught"], a["sig_n"]) == pytest.approx(66.6667, abs=1e-3)
    assert F.pct(b["sig_caught"], b["sig_n"]) == pytest.approx(33.3333, abs=1e-3)


def test_coverage_counts_each_member():
    # a class of 3 caught and a class of 1 missed: 75% of faults, not 50% of classes
    assert F.coverage(rows([1, 1, 1, 0], [0, 0, 0, 1]))["sig_caught"] == 3
    assert F.pct(3, 4) == 75.0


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
