# ----------------------------------------------------------------------------
# test_records.py  model records from a sign-off run
# ----------------------------------------------------------------------------
import dataclasses
import json

import pytest

from tinycapratio import model, records


def ideal(**changes):
    values = dict(capacitance=2.0e-12, parasitic=0.0, swing=0.396, trip_high=0.0, trip_low=0.0,
                  source=5e-6, sink=5e-6, delay_high=0.0, delay_low=0.0)
    values.update(changes)
    return model.Oscillator(**values)


def record(inputs=None, ripple=300.0, delay_ns=0.0):
    inputs = inputs or {name: 5.0 for name in ("c_in_1v62_ff", "c_in_1v8_ff", "c_in_1v98_ff",
                                               "c_in_fast_1v62_ff", "c_in_fast_1v8_ff", "c_in_fast_1v98_ff")}
    ends = {f"{name}_{side}_{unit}": 0.0 for name in ("td_h", "td_l", "trip_h", "trip_l")
            for side in ("low", "high") for unit in ("ns", "mv") if (unit == "ns") == name.startswith("td")}
    ends.update({f"td_{tap}_{side}_ns": delay_ns for tap in "hl" for side in ("low", "high")})
    ends.update({f"delay_{edge}_{supply}_ns": 0.0 for edge in ("set", "reset") for supply in ("1v62", "1v98")})
    return {"corner": "tt", "vdd": 1.8, "comparator_input_ff": inputs, "tap_ripple_uv_pp": ripple,
            "supply_ends": ends}


def test_ideal_reading_is_linear():
    for value, reading, off_line in records.linearity(ideal(), ideal(), record()):
        assert reading == pytest.approx(value * 1e-12)
        assert off_line == pytest.approx(0, abs=1e-20)


def test_common_capacitance_bends_the_line_the_known_way():
    sweep = records.linearity(ideal(parasitic=0.1e-12), ideal(parasitic=0.1e-12), record())
    assert sweep[0][1] == pytest.approx(2.0e-12)
    assert sweep[-1][1] == pytest.approx(2e-12 * 3.3 / 2.1)


def test_supply_shift_of_a_flat_delay():
    shift = records.supply_shift(ideal(), ideal(), record(), 3.2)
    assert shift == pytest.approx(0, abs=1e-20)
    delayed = ideal(delay_high=1e-9, delay_low=1e-9)
    shift = records.supply_shift(delayed, delayed, record(delay_ns=1.0), 3.2)
    # C_d = 2 t_d I / dV falls as the swing grows, so the 3.2 pF reading is
    # pulled less towards the 2.0 pF reference at 1.98 V
    def reading(supply):
        c_d = 2 * 2e-9 * 5e-6 / (2 * 0.396 * supply / 1.8)
        return 2e-12 * (3.2e-12 + c_d) / (2e-12 + c_d)
    assert shift == pytest.approx(reading(1.98) - reading(1.62), rel=1e-6)
    assert shift > 0


def test_ripple_shift_known_answer():
    assert records.ripple_shift(ideal(), ideal(), record(ripple=396.0)) == pytest.approx(2e-15)


def test_missing_run_fails(tmp_path, capsys):
    assert records.main(["--spec", str(tmp_path), "--out", str(tmp_path / "r.md")]) == 2
    assert "cannot read the model's parameters" in capsys.readouterr().err


def test_garbled_run_fails(tmp_path, capsys):
    for corner in records.CORNERS:
        folder = tmp_path / "model" / corner
        folder.mkdir(parents=True)
        data = dict(record(), sensor=dataclasses.asdict(ideal()), reference=dataclasses.asdict(ideal()))
        (folder / "model.json").write_text(json.dumps(data))
    (tmp_path / "model" / "ff_hot" / "model.json").write_text("{ not json")
    assert records.main(["--spec", str(tmp_path), "--out", str(tmp_path / "r.md")]) == 2
    assert "ff_hot" in capsys.readouterr().err


def test_missing_input_capacitance_fails():
    with pytest.raises(records.RecordError, match="no c_in_fast_1v62_ff"):
        records.supply_shift(ideal(), ideal(), record(inputs={"c_in_fast_1v8_ff": 5.0}), 3.2)


def test_missing_supply_end_fails():
    broken = record()
    del broken["supply_ends"]["td_h_high_ns"]
    with pytest.raises(records.RecordError, match="td_h_high_ns"):
        records.supply_shift(ideal(), ideal(), broken, 3.2)


def test_slower_slope_takes_the_slow_input_capacitance():
    inputs = {"c_in_1v8_ff": 8.0, "c_in_fast_1v8_ff": 6.0}
    assert records.slope_input(record(inputs=inputs), 1.8, 2.0) == pytest.approx(6e-15)
    assert records.slope_input(record(inputs=inputs), 1.8, 3.2) == pytest.approx(8e-15)


# Reading against supply

def middle_input(middle, ends):
    return {f"c_in_{kind}{tag}_ff": middle if tag == "1v8" else ends
            for kind in ("", "fast_") for tag in ("1v62", "1v8", "1v98")}


def test_block_figures_are_interpolated_between_the_ends():
    ends = record()["supply_ends"]
    ends.update(td_h_low_ns=1.0, td_h_high_ns=3.0, trip_h_low_mv=10.0, trip_h_high_mv=-20.0,
                delay_reset_1v62_ns=0.5, delay_reset_1v98_ns=1.5)
    middle = records.at_supply(ideal(), dict(record(), supply_ends=ends), 1.8)
    assert middle.delay_high == pytest.approx(3.0e-9)
    assert middle.trip_high == pytest.approx(-5e-3)
    assert middle.swing == pytest.approx(0.396)
    assert records.at_supply(ideal(), dict(record(), supply_ends=ends), 1.98).delay_high == pytest.approx(4.5e-9)
    with pytest.raises(records.RecordError, match="outside"):
        records.at_supply(ideal(), record(), 2.1)


def test_input_capacitance_between_its_runs():
    inputs = {"c_in_fast_1v62_ff": 4.0, "c_in_fast_1v8_ff": 10.0, "c_in_fast_1v98_ff": 6.0}
    assert records.input_capacitance(record(inputs=inputs), 1.8, True) == pytest.approx(10e-15)
    assert records.input_capacitance(record(inputs=inputs), 1.71, True) == pytest.approx(7e-15)
    assert records.input_capacitance(record(inputs=inputs), 1.89, True) == pytest.approx(8e-15)
    with pytest.raises(records.RecordError, match="no c_in_1v71_ff"):
        records.input_capacitance(record(inputs=inputs), 1.71, False)


@pytest.mark.parametrize("middle, ends, expected", [
    # 45 fF less on both nodes at the ends than at 1.8 V
    (50.0, 5.0, 2 * 3.155 / 1.955 - 3.2),
    # 45 fF more at the ends
    (5.0, 50.0, 3.2 - 2 * 3.245 / 2.045),
])
def test_excursion_takes_the_middle_supply(middle, ends, expected):
    data = record(inputs=middle_input(middle, ends))
    assert records.supply_shift(ideal(), ideal(), data, 3.2) == pytest.approx(0, abs=1e-20)
    assert records.supply_excursion(ideal(), ideal(), data, 3.2) == pytest.approx(expected * 1e-12, rel=1e-9)


def test_excursion_of_a_monotonic_reading_is_the_end_shift():
    delayed = ideal(delay_high=1e-9, delay_low=1e-9)
    data = record(delay_ns=1.0)
    shift = records.supply_shift(delayed, delayed, data, 3.2)
    assert records.supply_excursion(delayed, delayed, data, 3.2) == pytest.approx(abs(shift), rel=1e-9)
    curve = records.supply_curve(delayed, delayed, data, 3.2)
    assert curve[0][0] == pytest.approx(1.62) and curve[-1][0] == pytest.approx(1.98)
    assert curve[-1][1] - curve[0][1] == pytest.approx(shift, rel=1e-9)


def write_supply_log(spec, corner, text):
    folder = spec / "supply" / corner
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def supply_log(**changes):
    values = {f"reading_{electrode}_{tag}_ff": base + offset
              for electrode, base in (("2p0", 2001.0), ("3p2", 3198.0))
              for tag, offset in (("1v62", 0.0), ("1v8", 7.1), ("1v98", 5.8))}
    values.update(changes)
    return "".join(f"{name} = {value}\n" for name, value in values.items()) + "shift_3p2_ff = 7.1\n"


def test_transistor_readings_from_the_supply_run(tmp_path):
    assert records.transistor_readings(str(tmp_path), "tt") is None
    write_supply_log(tmp_path, "tt", supply_log())
    readings = records.transistor_readings(str(tmp_path), "tt")
    assert readings[(3.2, 1.8)] == pytest.approx(3205.1)
    assert readings[(2.0, 1.62)] == pytest.approx(2001.0)
    assert len(readings) == 6


@pytest.mark.parametrize("text, words", [
    (supply_log().replace("reading_3p2_1v8_ff", "reading_3p2_1v80_ff"), "no line reading_3p2_1v8_ff"),
    (supply_log(reading_2p0_1v98_ff="2OO5.8"), "not a number"),
    (supply_log() + "reading_2p0_1v62_ff = 2001.0\n", "more than one line reading_2p0_1v62_ff"),
])
def test_garbled_supply_run_fails(tmp_path, text, words):
    write_supply_log(tmp_path, "ss_cold", text)
    with pytest.raises(records.RecordError, match=words):
        records.transistor_readings(str(tmp_path), "ss_cold")


def test_supply_table_sets_model_beside_transistors(tmp_path):
    write_supply_log(tmp_path, "tt", supply_log())
    corners = {corner: (ideal(), ideal(), dict(record(), corner=corner)) for corner in records.CORNERS}
    text = records.tables(corners, {("supply_3p2", "tt"): 7.1}, str(tmp_path))
    row = next(line for line in text.splitlines() if line.startswith("| 3.2 | 1.80 |"))
    assert row.split(" | ")[2:4] == ["3200.0", "3205.1"]
    assert "not run" in row
    shift = next(line for line in text.splitlines() if line.startswith("| Supply shift, 3.2 pF"))
    assert shift.split(" | ")[1:3] == ["0.00", "7.10"]
