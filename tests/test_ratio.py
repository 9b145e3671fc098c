# ----------------------------------------------------------------------------
# test_ratio.py  ratio extraction against known edge trains
# ----------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

from tinycapratio import ratio

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def case(name):
    return os.path.join(CASES, name)


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "tinycapratio.ratio", "--dir", CASES, *arguments],
                          cwd=ROOT, capture_output=True, text=True)


# Known ratios

def test_known_ratio_reads_2p6_pf():
    figures = ratio.figures_reading(case("ratio_1p3.txt"), 2.6, None)
    assert figures["ratio"] == pytest.approx(1.3, rel=1e-9)
    assert figures["period_s_ns"] == pytest.approx(412.1, rel=1e-9)
    assert figures["period_r_ns"] == pytest.approx(317.0, rel=1e-9)
    assert figures["reading_ff"] == pytest.approx(2600.0, rel=1e-9)
    assert abs(figures["reading_error_pct"]) < 1e-9


def test_swapped_channels_give_reciprocal():
    straight = ratio.measure(case("ratio_1p3.txt"))["ratio"]
    swapped = ratio.measure(case("ratio_1p3_swapped.txt"))["ratio"]
    assert swapped == pytest.approx(1 / 1.3, rel=1e-9)
    assert straight * swapped == pytest.approx(1.0, rel=1e-9)
    assert ratio.figures_reading(case("ratio_1p3_swapped.txt"), 2.6, None)["reading_error_pct"] < -40


def test_rising_edges_only():
    # Falling edges drift with the duty cycle, so a falling-edge period reads far from 1.25
    result = ratio.measure(case("ratio_duty_drift.txt"), periods=8)
    assert result["ratio"] == pytest.approx(1.25, rel=1e-9)
    assert result["period_r"] == pytest.approx(317e-9, rel=1e-9)


def test_fixed_window_discards_two_periods():
    result = ratio.measure(case("ratio_1p3.txt"), periods=8)
    assert result["periods"] == 8
    assert result["ratio"] == pytest.approx(1.3, rel=1e-9)


def test_edges_before_a_mode_change_are_dropped():
    # 50 ns start, 412.1 ns sensor period: after 2 us the train starts at its sixth edge
    whole = ratio.measure(case("ratio_1p3.txt"), periods=4)
    later = ratio.measure(case("ratio_1p3.txt"), periods=4, after=2e-6)
    assert later["ratio"] == pytest.approx(1.3, rel=1e-9)
    assert later["periods"] == whole["periods"]
    with pytest.raises(ratio.WaveformError, match="needed"):
        ratio.measure(case("ratio_1p3.txt"), periods=8, after=2e-6)


def test_gain_and_step_known_answers():
    gain = ratio.figures_gain(case("ratio_1p0.txt"), case("ratio_1p1.txt"), None)
    assert gain["step_ratio"] == pytest.approx(0.1, rel=1e-9)
    assert abs(gain["step_error_pct"]) < 1e-6

    step = ratio.figures_step(case("ratio_1p0.txt"), case("ratio_1p05.txt"), case("ratio_1p0.txt"),
                              case("ratio_1p1.txt"), 100.0, None)
    assert step["scaled_ff"] == pytest.approx(100.0, rel=1e-9)

    # A factor of 2 in the step must show
    doubled = ratio.figures_step(case("ratio_1p0.txt"), case("ratio_1p1.txt"), case("ratio_1p0.txt"),
                                 case("ratio_1p1.txt"), 100.0, None)
    assert doubled["scaled_error_pct"] == pytest.approx(100.0, rel=1e-9)


def test_shift_is_a_magnitude_in_both_orders():
    up = ratio.figures_shift(case("ratio_1p0.txt"), case("ratio_1p05.txt"), "shift_ff", None)["shift_ff"]
    down = ratio.figures_shift(case("ratio_1p05.txt"), case("ratio_1p0.txt"), "shift_ff", None)["shift_ff"]
    assert up == pytest.approx(100.0, rel=1e-9)
    assert down == pytest.approx(up, rel=1e-12)

    # A shorter window on the steady run
    short = ratio.figures_shift(case("ratio_1p0.txt"), case("ratio_1p05.txt"), "shift_ff", 8, low_periods=4)["shift_ff"]
    assert short == pytest.approx(100.0, rel=1e-9)


def test_steps_and_mode_change():
    steps = ratio.figures_steps([case("ratio_1p0.txt"), case("ratio_1p05.txt"), case("ratio_1p1.txt")], 100.0, None)
    assert steps["reading_1_ff"] == pytest.approx(2100.0, rel=1e-9)
    assert steps["min_step_ff"] == pytest.approx(100.0, rel=1e-9)
    assert steps["worst_step_error_ff"] < 1e-6

    # A stuck reading shows as a zero step
    stuck = ratio.figures_steps([case("ratio_1p0.txt"), case("ratio_1p0.txt"), case("ratio_1p1.txt")], 100.0, None)
    assert stuck["min_step_ff"] == pytest.approx(0.0, abs=1e-9)
    assert stuck["max_step_ff"] == pytest.approx(200.0, rel=1e-9)

    change = ratio.figures_change(case("ratio_1p05.txt"), case("ratio_1p0.txt"), 1e-6, 4)
    assert change["first_minus_steady_ff"] == pytest.approx(100.0, rel=1e-9)


def test_command_line_prints_figures():
    result = run("reading", "ratio_1p3.txt", "--expected-pf", "2.6")
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["reading_ff"]) == pytest.approx(2600.0, rel=1e-6)
    assert float(lines["ratio"]) == pytest.approx(1.3, rel=1e-6)

    result = run("shift", "--pair", "shift_2p0_ff", "ratio_1p0.txt", "ratio_1p05.txt")
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("shift_2p0_ff = 100")


# Inputs that must fail

@pytest.mark.parametrize("name, words", [
    ("truncated.txt", "expected 3 columns"),
    ("garbled.txt", "not a number"),
    ("few_edges.txt", "too few edges"),
    ("missing.txt", "cannot read"),
])
def test_bad_input_fails_clearly(name, words):
    with pytest.raises(ratio.WaveformError, match=words):
        ratio.measure(case(name))
    result = run("reading", name)
    assert result.returncode != 0
    assert words in result.stderr
    assert "reading_ff" not in result.stdout


def test_window_longer_than_file_fails():
    with pytest.raises(ratio.WaveformError, match="needed"):
        ratio.measure(case("ratio_1p3.txt"), periods=100)


def test_flat_outputs_fail(tmp_path):
    path = tmp_path / "flat.txt"
    path.write_text("time v(osc_s) v(osc_r)\n0 0 0\n1e-6 0 0\n")
    with pytest.raises(ratio.WaveformError, match="never move"):
        ratio.measure(str(path))


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text("time v(a) v(b)\n0 0 0\n1e-6 1 1\n")
    with pytest.raises(ratio.WaveformError, match="header"):
        ratio.measure(str(path))


def test_time_must_increase(tmp_path):
    path = tmp_path / "time.txt"
    path.write_text("time v(osc_s) v(osc_r)\n0 0 0\n2e-6 1 1\n1e-6 0 0\n")
    with pytest.raises(ratio.WaveformError, match="does not increase"):
        ratio.measure(str(path))


# Irregular edge trains

@pytest.mark.parametrize("name, oscillator, words", [
    ("spurious_sensor.txt", "osc_s", "ending at 2.688 us is 164.8 ns against a median of 412.1 ns (short"),
    ("spurious_reference.txt", "osc_r", "ending at 2.713 us is 126.8 ns against a median of 317.0 ns (short"),
    ("missing_edge.txt", "osc_s", "ending at 3.347 us is 824.2 ns against a median of 412.1 ns (long"),
    ("stopped.txt", "osc_r", "stops, no rising edge from 2.586 us to the end of the file at 6.026 us"),
])
def test_irregular_train_fails(name, oscillator, words):
    with pytest.raises(ratio.WaveformError) as error:
        ratio.measure(case(name))
    message = str(error.value)
    assert f"{name}: {oscillator}: " in message
    assert words in message
    other = "osc_r" if oscillator == "osc_s" else "osc_s"
    assert other not in message

    result = run("--periods", "8", "reading", name, "--expected-pf", "2.6")
    assert result.returncode == 2
    assert f"{name}: {oscillator}: " in result.stderr
    assert words in result.stderr
    assert result.stdout == ""


def test_stop_inside_a_fixed_window_is_not_a_short_run():
    # The reference stops after its ninth edge, but the file runs on to 6 us
    for periods in (6, 8, 12):
        with pytest.raises(ratio.WaveformError, match="osc_r: oscillator stops"):
            ratio.measure(case("stopped.txt"), periods=periods)
    # A window that closes before the stop still reads
    assert ratio.measure(case("stopped.txt"), periods=4)["ratio"] == pytest.approx(1.3, rel=1e-9)


def test_short_run_still_needs_more_edges():
    with pytest.raises(ratio.WaveformError, match="14 rising edges, 23 needed") as error:
        ratio.measure(case("start_up.txt"), periods=20)
    assert "stops" not in str(error.value)


def test_start_up_and_ripple_are_read():
    # Double first period, 0.6% short second one, 1% ripple on the others
    result = ratio.measure(case("start_up.txt"), periods=8)
    assert result["ratio"] == pytest.approx(1.6, rel=1e-9)
    assert result["period_r"] == pytest.approx(317e-9, rel=1e-9)
    assert ratio.measure(case("start_up.txt"))["ratio"] == pytest.approx(1.6, rel=1e-9)


def test_mode_change_is_read_only_after_it():
    result = ratio.measure(case("mode_change.txt"), periods=8, after=3e-6)
    assert result["ratio"] == pytest.approx(1.6, rel=1e-9)
    assert result["period_s"] == pytest.approx(1.6 * 317e-9, rel=1e-9)
    # A window across the change mixes two periods
    with pytest.raises(ratio.WaveformError, match="osc_s: irregular edge train"):
        ratio.measure(case("mode_change.txt"), periods=8)


@pytest.mark.parametrize("scale, passes", [(1.2, True), (0.8, True), (1.3, False), (0.7, False)])
def test_tolerance_on_both_sides(scale, passes):
    # One period of the window at scale times the others
    edges = [0.0, 2.0, 3.0, 4.0, 5.0, 5.0 + scale, 6.0 + scale, 7.0 + scale, 8.0 + scale]
    if passes:
        assert ratio.mean_period(edges, 6, end=edges[-1] + 0.5) == pytest.approx((5 + scale) / 6, rel=1e-12)
    else:
        with pytest.raises(ratio.WaveformError, match="irregular"):
            ratio.mean_period(edges, 6, end=edges[-1] + 0.5)


def test_first_discarded_period_is_exempt():
    edges = [0.0, 2.5, 3.5, 4.5, 5.5, 6.5]
    assert ratio.mean_period(edges, 3, end=7.0) == pytest.approx(1.0, rel=1e-12)
    with pytest.raises(ratio.WaveformError, match="irregular"):
        ratio.mean_period([0.0, 1.0, 2.5, 3.5, 4.5, 5.5], 3, end=6.0)


def test_one_discarded_period_is_the_exempt_one():
    edges = [0.0, 2.0, 3.0, 4.0]
    assert ratio.mean_period(edges, 1, discard=1, end=4.5) == pytest.approx(1.0, rel=1e-12)
    with pytest.raises(ratio.WaveformError, match="irregular"):
        ratio.mean_period(edges, 2, discard=0, end=4.5)


def test_offset_reads_one_period_after_start_up():
    # The 0.6% short second period of both trains is the window
    result = ratio.measure(case("start_up.txt"), periods=1, discard=1)
    assert result["period_r"] == pytest.approx(0.994 * 317e-9, rel=1e-9)
    figures = ratio.figures_offset(case("start_up.txt"), 1, discard=1)
    assert figures["ratio_error_pct"] == pytest.approx(60.0, rel=1e-9)
    printed = run("--periods", "1", "offset", "start_up.txt", "--discard", "1")
    assert printed.returncode == 0, printed.stderr
    assert "ratio_error_pct = 60" in printed.stdout


def test_missing_edge_after_the_window_fails():
    edges = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 7.0]
    assert ratio.mean_period(edges[:6], 3, end=5.9) == pytest.approx(1.0, rel=1e-12)
    with pytest.raises(ratio.WaveformError, match="after the window"):
        ratio.mean_period(edges, 3, end=7.5)
    with pytest.raises(ratio.WaveformError, match="stops"):
        ratio.mean_period(edges[:6], 3, end=6.5)


# Windows and slack

def test_window_needs_one_more_edge():
    # 14 sensor edges: eleven periods after two discarded use them all
    assert ratio.measure(case("ratio_1p3.txt"), periods=10)["ratio"] == pytest.approx(1.3, rel=1e-9)
    with pytest.raises(ratio.WaveformError, match="osc_s: no rising edge after the window's last one at 5.408 us"):
        ratio.measure(case("ratio_1p3.txt"), periods=11)


def test_span_ends_at_its_mode_change():
    test = ratio.Span(case("gain_modes.txt"), 0.0, 3.3e-6)
    assert ratio.measure_span(test, 4)["ratio"] == pytest.approx(1.0, rel=1e-9)
    # Eight periods still fit in the file, but not before the change
    assert ratio.measure(case("gain_modes.txt"), periods=8)["ratio"] == pytest.approx(1.0, rel=1e-9)
    with pytest.raises(ratio.WaveformError, match="no rising edge after .* before the end of the span at 3.300 us"):
        ratio.measure_span(test, 8)


@pytest.mark.parametrize("text, after, before", [
    ("run.txt", 0.0, None),
    ("run.txt@3.3e-6", 3.3e-6, None),
    ("run.txt@0:3.3e-6", 0.0, 3.3e-6),
    ("run.txt@:3.3e-6", 0.0, 3.3e-6),
])
def test_span_syntax(text, after, before):
    span = ratio.parse_span(text, "cases")
    assert span == ratio.Span(os.path.join("cases", "run.txt"), after, before)


@pytest.mark.parametrize("text", ["run.txt@x", "run.txt@2e-6:1e-6", "@1e-6", "run.txt@1e-6:", "run.txt@-1e-6",
                                  "run.txt@t_tstep", "run.txt@t_tsel:t_tsel"])
def test_bad_span_fails(text):
    with pytest.raises(ratio.WaveformError):
        ratio.parse_span(text, changes={"t_tsel": 3.3e-6})


def test_span_takes_change_times_by_name():
    changes = {"t_tsel": 3.3e-6, "t_tstep": 6.5e-6}
    assert ratio.parse_span("run.txt@t_tsel:t_tstep", changes=changes) == ratio.Span("./run.txt", 3.3e-6, 6.5e-6)
    assert ratio.parse_span("run.txt@0:t_tsel", changes=changes) == ratio.Span("./run.txt", 0.0, 3.3e-6)


def test_command_line_reads_change_times(tmp_path):
    changes = tmp_path / "changes.txt"
    changes.write_text("t_tstep = 3.3E-06\n")
    result = run("--periods", "4", "--changes", str(changes), "gain", "gain_modes.txt@0:t_tstep", "gain_modes.txt@t_tstep")
    assert result.returncode == 0, result.stderr
    assert float(dict(line.split(" = ") for line in result.stdout.splitlines())["step_ratio"]) == pytest.approx(0.1, rel=1e-6)

    # A name the deck did not write, and a missing file
    result = run("--periods", "4", "--changes", str(changes), "gain", "gain_modes.txt@0:t_tsel", "gain_modes.txt@t_tsel")
    assert result.returncode == 2
    assert "'t_tsel' is neither a time" in result.stderr
    result = run("--periods", "4", "--changes", str(tmp_path / "none.txt"), "gain", "gain_modes.txt@0:t_tstep",
                 "gain_modes.txt@t_tstep")
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_span_outside_the_file_fails():
    with pytest.raises(ratio.WaveformError, match="does not lie within the file"):
        ratio.measure(case("gain_modes.txt"), periods=4, before=20e-6)


# Function windows

def test_second_window_reads_the_shift():
    figures = ratio.figures_reading(case("window_shift.txt"), 2.6, 8, windows=2)
    assert figures["reading_ff"] == pytest.approx(2600.0, rel=1e-9)
    assert figures["reading_error_pct"] == pytest.approx(0.0, abs=1e-7)
    assert figures["window_shift_ff"] == pytest.approx(1.0, rel=1e-6)
    # Three windows of four periods, of which only the third reads the later ratio
    shifted = ratio.figures_reading(case("window_shift.txt"), 2.6, 4, windows=3)
    assert shifted["reading_ff"] == pytest.approx(2600.0, rel=1e-9)
    assert shifted["window_shift_ff"] == pytest.approx(1.0, rel=1e-6)


def test_window_shift_is_a_magnitude():
    # The second window reads 1 fF below the first
    figures = ratio.figures_reading(case("window_drop.txt"), 2.6, 8, windows=2)
    assert figures["reading_ff"] == pytest.approx(2601.0, rel=1e-9)
    assert figures["window_shift_ff"] == pytest.approx(1.0, rel=1e-6)


def test_second_window_must_fit():
    # 20 sensor edges after the start: periods 11 to 18 need a 19th after the window
    with pytest.raises(ratio.WaveformError, match="osc_s"):
        ratio.figures_reading(case("window_shift.txt"), 2.6, 10, windows=2)
    with pytest.raises(ratio.WaveformError, match="window length"):
        ratio.figures_reading(case("window_shift.txt"), 2.6, None, windows=2)


def test_command_line_prints_window_shift():
    result = run("--periods", "8", "reading", "window_shift.txt", "--expected-pf", "2.6", "--windows", "2")
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["window_shift_ff"]) == pytest.approx(1.0, rel=1e-5)
    assert abs(float(lines["reading_error_pct"])) < 1e-5


# Supply shift

@pytest.mark.parametrize("low, high", [("supply_low.txt", "supply_high.txt"), ("supply_high.txt", "supply_low.txt")])
def test_supply_shift_prints_its_magnitude(low, high):
    # supply_high reads 8 fF below supply_low, so one order is a negative shift
    signed = (ratio.measure(case(high), 4)["ratio"] - ratio.measure(case(low), 4)["ratio"]) * 2000
    assert abs(signed) == pytest.approx(8.0, rel=1e-6)
    result = run("--periods", "4", "shift", "--pair", "shift_2p0_ff", low, high)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "shift_2p0_ff"
    assert float(value) == pytest.approx(8.0, rel=1e-5)


@pytest.mark.parametrize("order", [("supply_low.txt", "supply_peak.txt", "supply_high.txt"),
                                   ("supply_high.txt", "supply_low.txt", "supply_peak.txt"),
                                   ("supply_peak.txt", "supply_high.txt", "supply_low.txt")])
def test_supply_excursion_over_three_supplies(order):
    # 2008, 2010 and 2000 fF: the middle reading sets the top, so the ends
    # alone would read 8 fF, not 10
    figures = ratio.figures_supply([1.62, 1.8, 1.98], {"2p0": [case(name) for name in order]}, 4)
    assert figures["shift_2p0_ff"] == pytest.approx(10.0, rel=1e-6)
    expected = {"supply_low.txt": 2008.0, "supply_peak.txt": 2010.0, "supply_high.txt": 2000.0}
    for tag, name in zip(("1v62", "1v8", "1v98"), order):
        assert figures[f"reading_2p0_{tag}_ff"] == pytest.approx(expected[name], rel=1e-9)


def test_supply_command_line_prints_readings_and_excursions():
    result = run("--periods", "4", "supply", "--supplies", "1.62", "1.8", "1.98",
                 "--electrode", "2p0", "supply_low.txt", "supply_peak.txt", "supply_high.txt",
                 "--electrode", "3p2", "supply_high.txt", "ratio_1p0.txt", "ratio_1p05.txt")
    assert result.returncode == 0, result.stderr
    lines = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert lines["shift_2p0_ff"] == pytest.approx(10.0, rel=1e-5)
    assert lines["shift_3p2_ff"] == pytest.approx(100.0, rel=1e-5)
    assert lines["reading_2p0_1v8_ff"] == pytest.approx(2010.0, rel=1e-6)
    assert lines["reading_3p2_1v98_ff"] == pytest.approx(2100.0, rel=1e-6)
    assert len(lines) == 8


@pytest.mark.parametrize("arguments, words", [
    (["--supplies", "1.62", "1.8", "1.98", "--electrode", "2p0", "supply_low.txt", "supply_high.txt"], "2 runs for 3 supplies"),
    (["--supplies", "1.62", "1.62", "--electrode", "2p0", "supply_low.txt", "supply_high.txt"], "two or more different"),
    (["--supplies", "1.62", "--electrode", "2p0", "supply_low.txt"], "two or more different"),
    (["--supplies", "1.62", "1.98", "--electrode", "2p0", "supply_low.txt", "missing.txt"], "cannot read"),
    (["--supplies", "1.62", "1.98", "--electrode", "2p0", "supply_low.txt", "garbled.txt"], "not a number"),
    (["--supplies", "1.62", "1.98", "--electrode", "2p0", "supply_low.txt", "supply_high.txt",
      "--electrode", "2p0", "supply_low.txt", "supply_high.txt"], "given twice"),
])
def test_supply_bad_input_fails(arguments, words):
    result = run("--periods", "4", "supply", *arguments)
    assert result.returncode != 0
    assert words in result.stderr
    assert "shift_" not in result.stdout


def test_supply_needs_its_arguments():
    assert run("--periods", "4", "supply", "--electrode", "2p0", "supply_low.txt").returncode != 0
    assert run("--periods", "4", "supply", "--supplies", "1.62", "1.98").returncode != 0


# Gain and step over two windows

@pytest.mark.parametrize("name, late, shift", [("gain_late.txt", 1.1, 1.1), ("gain_drop.txt", 0.0, -1.1)])
def test_gain_second_window(name, late, shift):
    figures = ratio.figures_gain(case("ratio_1p0.txt"), case(name), 4, windows=2)
    first = 1.1 if name == "gain_drop.txt" else 0.0
    assert figures["step_error_pct"] == pytest.approx(first, abs=1e-6)
    assert figures["step_error_late_pct"] == pytest.approx(late, abs=1e-6)
    assert figures["window_shift_pct"] == pytest.approx(shift, abs=1e-6)
    # one window prints no late figure
    assert set(ratio.figures_gain(case("ratio_1p0.txt"), case(name), 4)) == {"step_ratio", "step_error_pct"}


def test_step_second_window():
    figures = ratio.figures_step(case("ratio_1p0.txt"), case("ratio_1p05.txt"), case("ratio_1p0.txt"),
                                 case("gain_late.txt"), 100.0, 4, 0.5, windows=2)
    assert figures["scaled_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["scaled_mim_error_pct"] == pytest.approx(-50.0, rel=1e-9)
    # late: 0.05 against a step of 0.1011
    assert figures["scaled_error_late_pct"] == pytest.approx((0.1 / 0.1011 - 1) * 100, rel=1e-6)
    assert figures["scaled_mim_error_late_pct"] == pytest.approx((0.05 / 0.1011 - 1) * 100, rel=1e-6)
    assert figures["window_shift_pct"] == pytest.approx((0.1 / 0.1011 - 1) * 100, rel=1e-6)

    # a doubled electrode step shows in both windows
    doubled = ratio.figures_step(case("ratio_1p0.txt"), case("ratio_1p1.txt"), case("ratio_1p0.txt"),
                                 case("ratio_1p1.txt"), 100.0, 4, windows=2)
    assert doubled["scaled_error_pct"] == pytest.approx(100.0, rel=1e-9)
    assert doubled["scaled_error_late_pct"] == pytest.approx(100.0, rel=1e-9)
    assert abs(doubled["window_shift_pct"]) < 1e-6


def test_second_window_must_fit_in_every_run():
    # ratio_1p1.txt has 14 sensor edges, and two windows of six need 16
    with pytest.raises(ratio.WaveformError, match="needed|slack"):
        ratio.figures_gain(case("ratio_1p0.txt"), case("ratio_1p1.txt"), 6, windows=2)
    with pytest.raises(ratio.WaveformError, match="window length"):
        ratio.figures_gain(case("ratio_1p0.txt"), case("ratio_1p1.txt"), None, windows=2)
    with pytest.raises(ratio.WaveformError, match="one or two"):
        ratio.figures_step(case("ratio_1p0.txt"), case("ratio_1p05.txt"), case("ratio_1p0.txt"),
                           case("ratio_1p1.txt"), 100.0, 4, windows=3)


def test_two_windows_on_the_command_line(tmp_path):
    result = run("--periods", "4", "gain", "ratio_1p0.txt", "gain_late.txt", "--windows", "2")
    assert result.returncode == 0, result.stderr
    lines = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert lines["window_shift_pct"] == pytest.approx(1.1, rel=1e-4)

    mim = tmp_path / "mim.txt"
    mim.write_text("mim_factor = 1.0\n")
    result = run("--periods", "4", "step", "ratio_1p0.txt", "ratio_1p05.txt", "ratio_1p0.txt", "gain_late.txt",
                 "--mim-factor", str(mim), "--windows", "2")
    assert result.returncode == 0, result.stderr
    lines = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert lines["scaled_mim_error_late_pct"] == pytest.approx((0.1 / 0.1011 - 1) * 100, rel=1e-4)

    result = run("--periods", "4", "gain", "ratio_1p0.txt", "garbled.txt", "--windows", "2")
    assert result.returncode != 0
    assert "window_shift_pct" not in result.stdout


# Gain and step in one run

def test_gain_from_one_run_with_a_mode_change():
    test = ratio.Span(case("gain_modes.txt"), 0.0, 3.3e-6)
    with_step = ratio.Span(case("gain_modes.txt"), 3.3e-6)
    gain = ratio.figures_gain(test, with_step, 4)
    assert gain["step_ratio"] == pytest.approx(0.1, rel=1e-9)
    assert abs(gain["step_error_pct"]) < 1e-6
    # Spans swapped read the step with its sign reversed
    assert ratio.figures_gain(with_step, test, 4)["step_error_pct"] == pytest.approx(-200.0, rel=1e-9)
    # Read from 2.5 us, the window holds the change and its odd period
    early = ratio.figures_gain(test, ratio.Span(case("gain_modes.txt"), 2.5e-6), 4)
    assert abs(early["step_error_pct"]) > 10


def test_command_line_reads_spans():
    result = run("--periods", "4", "gain", "gain_modes.txt@0:3.3e-6", "gain_modes.txt@3.3e-6")
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["step_ratio"]) == pytest.approx(0.1, rel=1e-6)


@pytest.mark.parametrize("factor, scaled_mim, error", [(0.9, 90.0, -10.0), (1.1363, 113.63, 13.63), (1.5, 150.0, 50.0)])
def test_step_with_mim_factor(tmp_path, factor, scaled_mim, error):
    mim = tmp_path / "mim.txt"
    mim.write_text(f"mim_factor = {factor}\n")
    step = ratio.figures_step(case("ratio_1p0.txt"), case("ratio_1p05.txt"), case("ratio_1p0.txt"),
                              case("ratio_1p1.txt"), 100.0, 4, ratio.read_mim_factor(str(mim)))
    assert step["scaled_ff"] == pytest.approx(100.0, rel=1e-9)
    assert step["scaled_mim_ff"] == pytest.approx(scaled_mim, rel=1e-9)
    assert step["scaled_mim_error_pct"] == pytest.approx(error, rel=1e-6)


def test_step_mim_figure_on_the_command_line(tmp_path):
    mim = tmp_path / "mim.txt"
    mim.write_text("mim_factor = 1.25\n")
    result = run("--periods", "4", "step", "ratio_1p0.txt", "ratio_1p05.txt", "gain_modes.txt@0:3.3e-6",
                 "gain_modes.txt@3.3e-6", "--mim-factor", str(mim))
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["scaled_error_pct"]) == pytest.approx(0.0, abs=1e-4)
    assert float(lines["scaled_mim_error_pct"]) == pytest.approx(25.0, rel=1e-5)


@pytest.mark.parametrize("text, words", [
    ("", "found none"),
    ("mim_factor = 1.1\nmim_factor = 1.2\n", "given twice"),
    ("mim_factor = \n", "not a number"),
    ("mim_factor = nan\n", "not finite"),
    ("mim factor = 1.1\n", "expected 'name = number'"),
    ("unit_ff = 200\n", "found unit_ff"),
    ("mim_factor = 1e15\n", "outside"),
    ("mim_factor = -1\n", "outside"),
])
def test_bad_mim_factor_fails(tmp_path, text, words):
    mim = tmp_path / "mim.txt"
    mim.write_text(text)
    with pytest.raises(ratio.WaveformError, match=words):
        ratio.read_mim_factor(str(mim))
    result = run("--periods", "4", "step", "ratio_1p0.txt", "ratio_1p05.txt", "ratio_1p0.txt", "ratio_1p1.txt",
                 "--mim-factor", str(mim))
    assert result.returncode == 2
    assert "scaled" not in result.stdout


def test_missing_mim_factor_fails(tmp_path):
    with pytest.raises(ratio.WaveformError, match="cannot read"):
        ratio.read_mim_factor(str(tmp_path / "mim.txt"))


# Coherent ripple

SENSOR_CASE = ("sensor", case("ripple_sensor_clean.txt"),
               [case("ripple_sensor_000.txt"), case("ripple_sensor_120.txt"), case("ripple_sensor_240.txt")])
REFERENCE_CASE = ("reference", case("ripple_reference_clean.txt"),
                  [case("ripple_reference_000.txt"), case("ripple_reference_120.txt"), case("ripple_reference_240.txt")])


def test_ripple_worst_shift_over_phases_and_cases():
    figures = ratio.figures_ripple([SENSOR_CASE, REFERENCE_CASE], 4)
    assert figures["sensor_cycles"] == pytest.approx(8.0, rel=1e-9)
    assert figures["reference_cycles"] == pytest.approx(8.0, rel=1e-9)
    assert figures["sensor_shift_ff"] == pytest.approx(4.0, rel=1e-6)
    # 6 fF below the clean reading, printed as a magnitude
    assert figures["reference_shift_ff"] == pytest.approx(6.0, rel=1e-6)
    assert figures["shift_ff"] == pytest.approx(6.0, rel=1e-6)


def test_ripple_worst_in_either_order():
    reversed_cases = ratio.figures_ripple([REFERENCE_CASE, SENSOR_CASE], 4)
    assert reversed_cases["shift_ff"] == pytest.approx(6.0, rel=1e-6)
    oscillator, clean, rippled = SENSOR_CASE
    reversed_phases = ratio.figures_ripple([(oscillator, clean, rippled[::-1])], 4)
    assert reversed_phases["shift_ff"] == pytest.approx(4.0, rel=1e-6)
    alone = ratio.figures_ripple([(oscillator, clean, rippled[1:2])], 4)
    assert alone["shift_ff"] == pytest.approx(1.0, rel=1e-6)


def test_ripple_case_must_be_coherent():
    # 8.008 cycles a period is 0.1% from a whole number
    with pytest.raises(ratio.WaveformError, match="8.00800 ripple cycles"):
        ratio.figures_ripple([("sensor", case("ripple_incoherent.txt"), SENSOR_CASE[2])], 4)
    # The sensor clean run is coherent for the sensor only
    with pytest.raises(ratio.WaveformError, match="not coherent"):
        ratio.figures_ripple([("reference", case("ripple_sensor_000.txt"), SENSOR_CASE[2])], 4)


def test_ripple_runs_must_share_the_bias():
    with pytest.raises(ratio.WaveformError, match="do not share one bias"):
        ratio.figures_ripple([("sensor", SENSOR_CASE[1], [case("ripple_other_bias.txt")])], 4)


def test_ripple_command_line():
    result = run("--periods", "4", "ripple",
                 "--case", "sensor", "ripple_sensor_clean.txt", "ripple_sensor_000.txt", "ripple_sensor_120.txt",
                 "--case", "reference", "ripple_reference_clean.txt", "ripple_reference_240.txt")
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["shift_ff"]) == pytest.approx(4.0, rel=1e-5)
    assert float(lines["reference_shift_ff"]) == pytest.approx(0.0, abs=1e-5)


@pytest.mark.parametrize("arguments, words", [
    (["--case", "sensor", "ripple_sensor_clean.txt"], "needs an oscillator"),
    (["--case", "sideways", "ripple_sensor_clean.txt", "ripple_sensor_000.txt"], "'sensor' or 'reference'"),
    (["--case", "sensor", "ripple_sensor_clean.txt", "missing.txt"], "cannot read"),
    (["--case", "sensor", "truncated.txt", "ripple_sensor_000.txt"], "expected 3 columns"),
])
def test_ripple_bad_input_fails(arguments, words):
    result = run("--periods", "4", "ripple", *arguments)
    assert result.returncode == 2
    assert words in result.stderr
    assert "shift_ff" not in result.stdout


# Pulling

PHASES = [case(name) for name in ("pulling_000.txt", "pulling_090.txt", "pulling_180.txt", "pulling_270.txt")]


def test_pulling_phase_spread_steps_and_drift():
    steps = [[case("pulling_minus.txt"), PHASES[0], case("pulling_plus.txt")],
             [case("pulling_minus.txt"), PHASES[2], case("pulling_plus.txt")]]
    figures = ratio.figures_pulling(PHASES, steps, 1.0, 8, 4)
    assert figures["phase_1_ff"] == pytest.approx(2000.2, rel=1e-9)
    assert figures["phase_spread_ff"] == pytest.approx(0.3, rel=1e-5)
    assert figures["min_step_ff"] == pytest.approx(1.0, rel=1e-5)
    assert figures["worst_step_error_ff"] < 1e-5
    assert figures["drift_ff"] < 1e-6
    assert ratio.figures_pulling(PHASES[::-1], steps, 1.0, 8, 4)["phase_spread_ff"] == pytest.approx(0.3, rel=1e-5)


def test_pulling_drift_between_first_and_last_window():
    # Periods 3 to 6 read 2000 fF and periods 7 to 10 read 2001 fF
    figures = ratio.figures_pulling([PHASES[0], case("pulling_drift.txt")], [], 1.0, 8, 4)
    assert figures["drift_ff"] == pytest.approx(1.0, rel=1e-5)
    assert figures["phase_spread_ff"] == pytest.approx(0.5, rel=1e-5)
    assert "min_step_ff" not in figures


def test_pulling_command_line_and_bad_input():
    result = run("--periods", "8", "pulling", "--phase", "pulling_000.txt", "pulling_180.txt",
                 "--steps", "pulling_minus.txt", "pulling_000.txt", "pulling_plus.txt", "--step-ff", "1", "--window", "4")
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["phase_spread_ff"]) == pytest.approx(0.0, abs=1e-6)
    assert float(lines["max_step_ff"]) == pytest.approx(1.0, rel=1e-5)

    for arguments, words in [(["--phase", "pulling_000.txt"], "two phases"),
                             (["--phase", "pulling_000.txt", "truncated.txt"], "expected 3 columns"),
                             (["--phase", "pulling_000.txt", "pulling_180.txt", "--window", "5"], "two windows")]:
        if "--window" not in arguments:
            arguments = arguments + ["--window", "4"]
        result = run("--periods", "8", "pulling", *arguments, "--step-ff", "1")
        assert result.returncode == 2
        assert words in result.stderr
