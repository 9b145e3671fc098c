# ----------------------------------------------------------------------------
# test_cost.py  deck CPU time from run logs
# ----------------------------------------------------------------------------
import pytest

from tinycapratio import cost


def write_run(spec, bench, run, *lines):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("\n".join(["Doing analysis at TEMP = 27", *lines, "idd_ua = 100"]) + "\n")


def line(seconds):
    return f"Total analysis time (seconds) = {seconds}"


# Known answers

def test_runs_add_up_by_corner(tmp_path):
    write_run(tmp_path, "supply", "tt", line(1.5), line(2.5))
    write_run(tmp_path, "supply", "ff_hot", line(10))
    write_run(tmp_path, "offset", "tt_sample_1", line(3))
    write_run(tmp_path, "offset", "tt_sample_2", line(4.25))
    table = cost.collect(tmp_path)
    assert table["supply"] == {"tt": 4.0, "ff_hot": 10.0}
    assert table["offset"] == {"tt": 7.25}


def test_table_and_total(tmp_path, capsys):
    write_run(tmp_path, "gain", "tt", line(60))
    write_run(tmp_path, "gain", "ss_cold", line(120))
    assert cost.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "   * - gain\n     - 60\n     - 120\n     -\n     - 3.0" in printed
    assert "cpu_minutes = 3.00" in printed


# Runs whose cost cannot be read

@pytest.mark.parametrize("lines, words", [
    ((), "no analysis time"),
    ((line("abc"),), "cannot read the line"),
    ((line(-1),), "cannot read the line"),
    (("Total analysis time (seconds) 12",), "cannot read the line"),
])
def test_unreadable_log_fails(tmp_path, capsys, lines, words):
    write_run(tmp_path, "function", "tt", *lines)
    with pytest.raises(cost.CostError, match=words):
        cost.collect(tmp_path)
    assert cost.main([str(tmp_path)]) == 2
    assert words in capsys.readouterr().err


def write_command(spec, bench, run, *lines, decks=()):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("\n".join(["resolution_ff = 0.8", *lines]) + "\n")
    for deck, seconds in decks:
        (folder / deck).mkdir()
        (folder / deck / "run.log").write_text(line(seconds) + "\n")


def test_command_bench_adds_its_decks(tmp_path):
    write_command(tmp_path, "model", "tt", decks=(("channel", 40), ("comp", 1.5)))
    write_command(tmp_path, "model", "ff_hot", line(2), decks=(("channel", 50),))
    write_command(tmp_path, "counter", "tt", line(3.5))
    table = cost.collect(tmp_path)
    assert table["model"] == {"ff_hot": 52.0, "tt": 41.5}
    assert table["counter"] == {"tt": 3.5}


def test_command_bench_without_time_fails(tmp_path):
    write_command(tmp_path, "flow", "tt")
    with pytest.raises(cost.CostError, match="printed no analysis time and ran no deck"):
        cost.collect(tmp_path)


def test_command_bench_deck_without_time_fails(tmp_path):
    write_command(tmp_path, "model", "tt", line(1), decks=(("channel", 40),))
    (tmp_path / "model" / "tt" / "channel" / "run.log").write_text("no time here\n")
    with pytest.raises(cost.CostError, match="no analysis time"):
        cost.collect(tmp_path)


def test_missing_log_or_folder_fails(tmp_path):
    (tmp_path / "ripple" / "tt").mkdir(parents=True)
    with pytest.raises(cost.CostError, match="no run.log"):
        cost.collect(tmp_path)
    with pytest.raises(cost.CostError, match="no such folder"):
        cost.collect(tmp_path / "absent")


def test_stray_corner_fails(tmp_path, capsys):
    write_run(tmp_path, "bias", "ss_cold_rc_low", line(1))
    assert cost.main([str(tmp_path)]) == 2
    assert "outside --corners" in capsys.readouterr().err


def test_fault_runs_are_named(tmp_path, capsys):
    write_run(tmp_path / "spec", "headroom", "ss_cold", line(2))
    fault = tmp_path / "faults" / "comp_bias_diode_narrow" / "run" / "spec"
    write_run(fault, "headroom", "ss_cold", line(3))
    assert cost.main([str(tmp_path / "spec"), str(fault)]) == 0
    printed = capsys.readouterr().out
    assert "   * - headroom\n     -\n     - 2\n" in printed
    assert "   * - headroom, fault comp_bias_diode_narrow\n     -\n     - 3\n" in printed
    assert cost.main([str(tmp_path / "spec"), str(tmp_path / "spec")]) == 2
    assert "appears in two runs" in capsys.readouterr().err


def test_runs_of_several_configurations_are_named(tmp_path, capsys):
    channel = tmp_path / "tinycapratio" / "spec"
    crossings = tmp_path / "crossings" / "spec"
    write_run(channel, "headroom", "ss_cold", line(2))
    write_run(crossings, "headroom", "ss_cold", line(5))
    fault = tmp_path / "faults" / "faults" / "comp_bias_diode_narrow" / "run" / "spec"
    write_run(fault, "headroom", "ss_cold", line(3))
    assert cost.main([str(channel), str(crossings), str(fault)]) == 0
    printed = capsys.readouterr().out
    assert "   * - tinycapratio: headroom\n     -\n     - 2\n" in printed
    assert "   * - crossings: headroom\n     -\n     - 5\n" in printed
    assert "   * - faults: headroom, fault comp_bias_diode_narrow\n     -\n     - 3\n" in printed
    assert "cpu_minutes = 0.17" in printed
