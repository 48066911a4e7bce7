"""Known answers for layout/merge_fingers.py, on small netlists in tests/cases/layout."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "layout"
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
mf = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mf)


def joined(name="fingers.spice"):
    mos, others, nets = mf.read_magic((CASES / name).read_text())
    return mf.join_fingers(mos), others, nets


def test_fingers_in_parallel_join_with_areas_on_their_nets():
    mos, _, _ = joined()
    assert len(mos) == 2
    model, d, g, s, b, p = mos[0]
    assert (d, g, s, b) == ("d", "g", "s", "vss")
    assert p["nf"] == 2 and p["w"] == pytest.approx(8)
    # drain net d: X0's ad 0.66 and X1's as 0.25; source net s: X0's as 1.16 and X1's ad 0.5
    assert p["ad"] == pytest.approx(0.91) and p["as"] == pytest.approx(1.66)
    assert p["pd"] == pytest.approx(6.33) and p["ps"] == pytest.approx(11.58)


def test_another_gate_stays_a_device_of_its_own():
    mos, _, _ = joined()
    assert mos[1][2] == "g2" and mos[1][5]["nf"] == 1 and mos[1][5]["w"] == pytest.approx(4)


def test_written_netlist_keeps_ports_order_caps_and_renames_unsafe_nets():
    mos, others, nets = joined()
    ports = mf.ports_of((CASES / "schematic.sp").read_text())
    text = mf.write(ports, mos, others, nets)
    assert ".subckt gilbert_core d g g2 s vss" in text
    assert "C1 d vss 1.5f" in text and "FLOATING" not in text
    assert "mid_" in text and "mid#" not in text
    assert text.count("\nXM") == 2


def test_a_port_missing_from_the_layout_fails():
    mos, others, nets = joined()
    with pytest.raises(mf.ExtractionError):
        mf.write(["d", "g", "nowhere"], mos, others, nets)


@pytest.mark.parametrize("name", ["garbled.spice", "no_size.spice"])
def test_a_garbled_netlist_fails(name):
    with pytest.raises(mf.ExtractionError):
        joined(name)


def test_a_missing_file_fails(tmp_path):
    assert mf.main(["merge_fingers", str(tmp_path / "none.spice"), str(CASES / "schematic.sp"),
                    str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
