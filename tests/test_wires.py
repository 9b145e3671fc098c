# ----------------------------------------------------------------------------
# test_wires.py  estimated wire loads against an extraction
# ----------------------------------------------------------------------------
import pytest

from tinycapratio import wires

ESTIMATE = """* estimate
* plates
Cw_plate_ref   plate_ref   vss  116f
Cw_plate_step  plate_step  vss  16f
"""

EXTRACTED = """* extracted
Cw0 plate_ref vss 1.0e-13
Cw1 vss plate_ref 1.57e-14
Cw2 plate_ref vdd 2.9e-15
Cw3 plate_step vss 1.58e-14
XC1 plate_ref vss sky130_fd_pr__cap_mim_m3_1 w=9.55 l=9.55
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_values():
    assert wires.farads("116f") == pytest.approx(116e-15)
    assert wires.farads("1.2p") == pytest.approx(1.2e-12)
    assert wires.farads("1.157e-13") == pytest.approx(1.157e-13)
    with pytest.raises(wires.WiresError):
        wires.farads("big")
    with pytest.raises(wires.WiresError):
        wires.farads("1meg")


def test_pairs_add_in_either_order():
    rows = wires.compare(wires.capacitors(ESTIMATE.splitlines()), wires.capacitors(EXTRACTED.splitlines()))
    assert [(a, b) for a, b, *_ in rows] == [("plate_ref", "vss"), ("plate_step", "vss")]
    assert rows[0][3] == pytest.approx(115.7)
    assert rows[1][3] == pytest.approx(15.8)


def test_within_tolerance_passes(tmp_path, capsys):
    code = wires.main([write(tmp_path, "est.sp", ESTIMATE), write(tmp_path, "ext.spice", EXTRACTED)])
    assert code == 0
    assert "0 of 2 estimates" in capsys.readouterr().out


def test_estimate_off_fails(tmp_path, capsys):
    estimate = ESTIMATE.replace("116f", "110f")
    code = wires.main([write(tmp_path, "est.sp", estimate), write(tmp_path, "ext.spice", EXTRACTED)])
    assert code == 1
    assert "1 of 2 estimates" in capsys.readouterr().out


def test_missing_net_fails(tmp_path, capsys):
    estimate = ESTIMATE + "Cw_plate_test  plate_test  vss  121f\n"
    code = wires.main([write(tmp_path, "est.sp", estimate), write(tmp_path, "ext.spice", EXTRACTED)])
    assert code == 1
    assert "no capacitance between plate_test and vss" in capsys.readouterr().err


def test_empty_estimate_fails(tmp_path):
    assert wires.main([write(tmp_path, "est.sp", "* nothing\n"), write(tmp_path, "ext.spice", EXTRACTED)]) == 1


def test_missing_file_fails(tmp_path):
    assert wires.main([str(tmp_path / "absent.sp"), write(tmp_path, "ext.spice", EXTRACTED)]) == 1
