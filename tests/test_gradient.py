# ----------------------------------------------------------------------------
# test_gradient.py  gate offsets, core rewrite and current shift
# ----------------------------------------------------------------------------
import importlib.util
import json
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("gradient", os.path.join(ROOT, "review", "gradient.py"))
gradient = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(gradient)

CORE = """.subckt tcr_core vdd vss vbp vbn
XMP_rA source_mid_r vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ finger
XMP_sA source_mid_s vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ finger
XMN_rA sink_mid_r vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=13 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ finger
XMN_sA sink_mid_s vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=13 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ finger
XMNC_s sink_s vbnc sink_mid_s vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tcr_core
"""
CURRENTS = {"source_s_ua": 5.0, "sink_s_ua": 5.0, "source_r_ua": 5.0, "sink_r_ua": 5.0}


def test_fingers_and_kinds():
    assert gradient.core_fingers(CORE) == {"XMP_rA": "p", "XMP_sA": "p", "XMN_rA": "n", "XMN_sA": "n"}
    with pytest.raises(gradient.GradientError):
        gradient.core_fingers(".subckt tcr_core vdd vss\n.ends\n")


def test_third_and_fourth_fingers_are_found():
    extra = CORE.replace("XMP_sA ", "XMP_sD ").replace("XMP_rA ", "XMP_rC ")
    assert set(gradient.core_fingers(extra)) == {"XMP_rC", "XMP_sD", "XMN_rA", "XMN_sA"}


def test_offsets_follow_position_and_sign():
    kinds = {"XMP_rA": "p", "XMP_sA": "p", "XMN_rA": "n", "XMN_sA": "n"}
    positions = {"XMP_rA": (0.0, 10.0), "XMP_sA": (20.0, 10.0), "XMN_rA": (0.0, 0.0), "XMN_sA": (20.0, 0.0)}
    along_x = gradient.gate_offsets(positions, kinds, 1e-6, 0.0)
    assert along_x["XMP_rA"] == pytest.approx(-10e-6)
    assert along_x["XMP_sA"] == pytest.approx(10e-6)
    assert along_x["XMN_rA"] == pytest.approx(10e-6)
    assert along_x["XMN_sA"] == pytest.approx(-10e-6)
    along_y = gradient.gate_offsets(positions, kinds, 0.0, 2e-6)
    assert along_y["XMP_sA"] == pytest.approx(10e-6)
    assert along_y["XMN_sA"] == pytest.approx(10e-6)


def test_rewrite_puts_offsets_and_meters_in():
    text = gradient.rewrite_core(CORE, {"XMP_sA": 1.5e-4, "XMN_sA": -2e-6}, meters=True)
    lines = text.splitlines()
    assert "XMP_sA source_mid_s_meter XMP_sA_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20" in text
    assert "Voffset_XMP_sA XMP_sA_gate vbp 1.500000000e-04" in lines
    assert "Voffset_XMN_sA XMN_sA_gate vbn -2.000000000e-06" in lines
    assert "Vmeter_sink_mid_s sink_mid_s_meter sink_mid_s 0" in lines
    assert lines.index("Vmeter_source_mid_s source_mid_s_meter source_mid_s 0") < lines.index(".ends tcr_core")
    assert "XMNC_s sink_s vbnc sink_mid_s vss" in text
    assert "meter" not in gradient.rewrite_core(CORE, {"XMP_sA": 0.0})


def test_rewrite_refuses_a_missing_finger():
    with pytest.raises(gradient.GradientError):
        gradient.rewrite_core(CORE, {"XMP_sB": 1e-6})


def test_current_shift_known_answer():
    weaker_sensor = dict(CURRENTS, source_s_ua=5.0 * (1 - 1e-4), sink_s_ua=5.0 * (1 - 1e-4))
    assert gradient.current_shift_ff(CURRENTS, weaker_sensor) == pytest.approx(0.2, rel=1e-3)
    weaker_reference = dict(CURRENTS, source_r_ua=5.0 * (1 - 1e-4))
    assert gradient.current_shift_ff(CURRENTS, weaker_reference) == pytest.approx(-0.1, rel=1e-3)


def test_current_shift_refuses_a_missing_current():
    with pytest.raises(gradient.GradientError):
        gradient.current_shift_ff(CURRENTS, {"source_s_ua": 5.0, "sink_s_ua": 5.0, "source_r_ua": 5.0})


def test_positions_file(tmp_path):
    path = tmp_path / "positions.json"
    path.write_text(json.dumps({"XMP_sA": {"x": 1.5, "y": 2.0}}))
    assert gradient.load_positions(str(path)) == {"XMP_sA": (1.5, 2.0)}
    with pytest.raises(gradient.GradientError):
        gradient.load_positions(str(tmp_path / "missing.json"))
    path.write_text('{"XMP_sA": {"x": 1.5')
    with pytest.raises(gradient.GradientError):
        gradient.load_positions(str(path))
    path.write_text(json.dumps({"XMP_sA": {"x": 1.5}}))
    with pytest.raises(gradient.GradientError):
        gradient.load_positions(str(path))


def test_whole_device_stands_for_its_fingers():
    placed = gradient.finger_positions({"XMP_s": (3.0, 4.0), "XMP_rA": (1.0, 4.0)}, ["XMP_sA", "XMP_sB", "XMP_rA"])
    assert placed == {"XMP_sA": (3.0, 4.0), "XMP_sB": (3.0, 4.0), "XMP_rA": (1.0, 4.0)}
    with pytest.raises(gradient.GradientError):
        gradient.finger_positions({"XMP_s": (3.0, 4.0)}, ["XMP_rA"])


def test_drawn_fingers_share_one_centroid():
    positions = gradient.script_positions(os.path.join(ROOT, "layout", "tcr_core.py"))
    for device, fingers in (("XMP", "ABCD"), ("XMN", "AB")):
        for axis in (0, 1):
            reference = sum(positions[f"{device}_r{finger}"][axis] for finger in fingers) / len(fingers)
            sensor = sum(positions[f"{device}_s{finger}"][axis] for finger in fingers) / len(fingers)
            assert reference == pytest.approx(sensor, abs=0.01)
        assert positions[f"{device}_rA"][0] < positions[f"{device}_sA"][0] < positions[f"{device}_sB"][0] < positions[f"{device}_rB"][0]
