# ----------------------------------------------------------------------------
# test_supply_split.py  common capacitance split against known periods
# ----------------------------------------------------------------------------
import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("supply_split", os.path.join(ROOT, "bench", "supply_split.py"))
supply_split = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(supply_split)

SLOPE = 150e-9 / 1e-12      # period per farad
VDD = 1.8


def write_pair(path, sensor_period, reference_period, count=8):
    """Square waves with rises every period, high for half of it."""
    points = set()
    for period in (sensor_period, reference_period):
        for index in range(count):
            rise = 50e-9 + index * period
            points.update((rise, rise + 1e-9, rise + period / 2, rise + period / 2 + 1e-9))
    times = sorted(points) + [50e-9 + count * max(sensor_period, reference_period)]

    def level(period, time):
        if time < 50e-9:
            return 0.0
        phase = (time - 50e-9) % period
        if phase < 1e-9:
            return VDD * phase / 1e-9
        if phase <= period / 2:
            return VDD
        return VDD * max(0.0, 1 - (phase - period / 2) / 1e-9)

    with open(path, "w") as handle:
        handle.write("time v(osc_s) v(osc_r)\n")
        for time in times:
            handle.write(f"{time:.12e} {level(sensor_period, time):.6e} {level(reference_period, time):.6e}\n")


@pytest.mark.parametrize("electrode_ff, reference_ff", [(100.0, 150.0), (150.0, 100.0)])
def test_known_parasitics_come_back(tmp_path, electrode_ff, reference_ff):
    reference = SLOPE * (2.0e-12 + reference_ff * 1e-15)
    write_pair(tmp_path / "low_2p0.txt", SLOPE * (2.0e-12 + electrode_ff * 1e-15), reference)
    write_pair(tmp_path / "low_3p2.txt", SLOPE * (3.2e-12 + electrode_ff * 1e-15), reference)
    result = supply_split.split(tmp_path, "low")
    assert result["electrode_ff"] == pytest.approx(electrode_ff, abs=0.01)
    assert result["reference_ff"] == pytest.approx(reference_ff, abs=0.01)
    assert result["reading_2p0_ff"] == pytest.approx(2000 * (2000 + electrode_ff) / (2000 + reference_ff), rel=1e-6)


def test_missing_run_fails(tmp_path):
    write_pair(tmp_path / "low_2p0.txt", 300e-9, 310e-9)
    with pytest.raises(Exception, match="low_3p2.txt"):
        supply_split.split(tmp_path, "low")


def test_three_supplies_print_shift_and_excursion(tmp_path, capsys):
    # electrode C_p + C_d of 100, 160 and 120 fF at 1.62, 1.8 and 1.98 V
    for end, electrode_ff in (("low", 100.0), ("mid", 160.0), ("high", 120.0)):
        reference = SLOPE * (2.0e-12 + 130e-15)
        write_pair(tmp_path / f"{end}_2p0.txt", SLOPE * (2.0e-12 + electrode_ff * 1e-15), reference)
        write_pair(tmp_path / f"{end}_3p2.txt", SLOPE * (3.2e-12 + electrode_ff * 1e-15), reference)
    assert supply_split.main(["supply_split.py", str(tmp_path)]) == 0
    line = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("electrode_ff"))
    words = line.split()
    assert float(words[words.index("shift") + 1]) == pytest.approx(20.0, abs=0.01)
    assert float(words[words.index("excursion") + 1]) == pytest.approx(60.0, abs=0.01)


def test_missing_middle_run_fails(tmp_path, capsys):
    for end in ("low", "high"):
        write_pair(tmp_path / f"{end}_2p0.txt", 300e-9, 310e-9)
        write_pair(tmp_path / f"{end}_3p2.txt", 480e-9, 310e-9)
    assert supply_split.main(["supply_split.py", str(tmp_path)]) == 2
    assert "mid_2p0.txt" in capsys.readouterr().err
