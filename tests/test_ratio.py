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


def test_missing_edge_after_the_window_fails():
    edges = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 7.0]
    assert ratio.mean_period(edges[:6], 3, end=5.9) == pytest.approx(1.0, rel=1e-12)
    with pytest.raises(ratio.WaveformError, match="after the window"):
        ratio.mean_period(edges, 3, end=7.5)
    with pytest.raises(ratio.WaveformError, match="stops"):
        ratio.mean_period(edges[:6], 3, end=6.5)
