# ----------------------------------------------------------------------------
# test_table_check.py  unjudged sign-off rows
# ----------------------------------------------------------------------------
import pytest

from tinycapratio import table_check

CONFIG = '''include = "signoff/demo.limits.toml"

[[spec]]
name = "step_tt"
figure = "step.scaled_error_pct"
max = 3
about = "Scaled step at tt"
'''

LIMITS = '''[[spec]]
name = "gain"
figure = "gain.step_error_pct"
max = 6
about = "Test step"

[[spec]]
name = "ripple_stretch"
figure = "ripple.shift_ff"
max = 1
stretch = true
about = "Ripple stretch"

[[spec]]
name = "step"
figure = "step.scaled_error_pct"
max = 3
about = "Scaled step"
'''

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def row(about, status):
    return f"| {about} | at most 3 | 1 | % | tt | 1 | 1 | {status} |\n"


@pytest.fixture
def project(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "demo.toml").write_text(CONFIG)
    (tmp_path / "signoff" / "demo.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "pending").write_text("# rows\ndemo:spec:step   out of reach\nother:spec:gain  not this one\n")
    return tmp_path


def run(project, table_text):
    table = project / "table.md"
    table.write_text(table_text)
    return table_check.main([str(project / "signoff" / "demo.toml"), str(table), str(project / "signoff" / "pending")])


def test_every_row_met_or_pending_passes(project):
    text = HEADER + row("Test step", "met on the schematic") + row("Ripple stretch", "missed on the schematic (stretch)") \
        + row("Scaled step", "missed on the schematic") + row("Scaled step at tt", "met")
    assert run(project, text) == 0


def test_missed_row_without_pending_fails(project, capsys):
    text = HEADER + row("Test step", "missed on the schematic") + row("Ripple stretch", "met") \
        + row("Scaled step", "missed on the schematic") + row("Scaled step at tt", "met")
    assert run(project, text) == 1
    assert "gain: missed" in capsys.readouterr().err


def test_pending_row_of_another_configuration_does_not_count(project):
    rows = table_check.load_rows(str(project / "signoff" / "demo.toml"))
    assert table_check.check(rows, {"Test step": "missed", "Ripple stretch": "met", "Scaled step": "met",
                                    "Scaled step at tt": "met"}, {"step"}) == ["gain: missed, with no pending row"]


def test_row_absent_from_the_table_fails(project, capsys):
    text = HEADER + row("Test step", "met") + row("Ripple stretch", "met") + row("Scaled step", "met")
    assert run(project, text) == 1
    assert "step_tt: not in the table" in capsys.readouterr().err


def test_unknown_status_fails(project):
    text = HEADER + row("Test step", "could not run") + row("Ripple stretch", "met") + row("Scaled step", "met") \
        + row("Scaled step at tt", "met")
    assert run(project, text) == 1


def test_missing_table_fails(project):
    missing = project / "none.md"
    assert table_check.main([str(project / "signoff" / "demo.toml"), str(missing), str(project / "signoff" / "pending")]) == 2


def test_garbled_table_fails(project):
    assert run(project, "| Row | Worst |\n|---|---|\n| Test step | 1 |\n") == 2
    assert run(project, HEADER + "| Test step | at most 3 | met |\n") == 2
