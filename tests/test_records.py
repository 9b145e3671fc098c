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
