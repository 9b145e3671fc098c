# ----------------------------------------------------------------------------
# test_trains.py  counter edge trains against known windows
# ----------------------------------------------------------------------------
import math
import os

import numpy as np
import pytest

from tinycapratio import trains

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    return os.path.join(CASES, name)


def conversion_line(path):
    with open(path) as handle:
        return next(line.split() for line in handle if line.startswith("conversion"))


# Known answers

def test_known_windows_and_words():
    conversion = trains.read_cases(case("counter_known.txt"))[0].conversions[0]
    assert conversion.sensor.window_ps == 38_400_000
    assert conversion.reference.window_ps == 57_600_000
    assert (conversion.sensor.word, conversion.reference.word) == ("3840.0000", "5760.0000")
    assert conversion_line(case("counter_known.txt"))[4:6] == ["3840.0000", "5760.0000"]

    # First rise half a period in, high for half of each period
    assert conversion.sensor.rises[:3] == [150_000, 450_000, 750_000]
    assert conversion.sensor.falls[:3] == [300_000, 600_000, 900_000]
    assert conversion.reference.rises[1] - conversion.reference.falls[0] == 225_000


def test_swapped_oscillators_swap_words():
    known = trains.read_cases(case("counter_known.txt"))[0].conversions[0]
    swapped = trains.read_cases(case("counter_swapped.txt"))[0].conversions[0]
    assert swapped.sensor.rises == known.reference.rises
    assert swapped.reference.rises == known.sensor.rises
    assert conversion_line(case("counter_swapped.txt"))[4:6] == ["5760.0000", "3840.0000"]


def test_window_runs_from_edge_three_to_edge_131():
    # Unequal periods, so a window shifted by one edge reads differently
    rises = [1000 * index + index * index for index in range(trains.EDGES + 2)]
    train = trains.Train(rises, [rise + 400 for rise in rises])
    assert train.window_ps == 1000 * 128 + 130 ** 2 - 2 ** 2
    assert train.word == "14.4896"
    assert trains.Train(rises[:trains.EDGES - 1], rises[:trains.EDGES - 1]).window_ps is None


def test_fractional_word_is_exact():
    train = trains.edge_train(317.0, trains.EDGES, 153.7)
    assert train.window_ps == 128 * 317_000
    assert train.word == "4057.6000"


def test_model_period():
    assert trains.period_ns(2.0, 1.8) == pytest.approx(344.64, abs=1e-9)
    assert trains.period_ns(3.2, 1.98) == pytest.approx(586.992, abs=1e-9)


def test_jitter_is_seeded_and_sized():
    first = trains.edge_train(300.0, 2001, 150.0, jitter=0.3, seed=7)
    again = trains.edge_train(300.0, 2001, 150.0, jitter=0.3, seed=7)
    other = trains.edge_train(300.0, 2001, 150.0, jitter=0.3, seed=8)
    assert first == again
    assert first.rises != other.rises
    periods = np.diff(first.rises) / 1e3
    assert np.mean(periods) == pytest.approx(300.0, abs=0.05)
    assert np.std(periods) == pytest.approx(0.3, rel=0.1)


def test_write_and_read_back(tmp_path):
    conversions = [trains.Conversion(trains.edge_train(344.64, trains.EDGES + 4, 180.0, 0.34, seed=1),
                                     trains.edge_train(586.992, 3, 290.0), test=True, tstep=True,
                                     extra_start_ns=20e3)]
    path = tmp_path / "cases.txt"
    trains.write_cases(path, [trains.Case("stopped", conversions)], "test")
    conversion = trains.read_cases(path)[0].conversions[0]
    assert conversion == conversions[0]
    assert conversion_line(path)[1:4] == ["1", "1", "20000000"]
    assert conversion_line(path)[5] == "-1"


# Inputs that must fail

def test_garbled_file_fails():
    with pytest.raises(trains.TrainError, match="not a whole number"):
        trains.read_cases(case("counter_garbled.txt"))


def test_truncated_file_fails():
    with pytest.raises(trains.TrainError, match="ends early"):
        trains.read_cases(case("counter_truncated.txt"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(trains.TrainError, match="cannot read"):
        trains.read_cases(tmp_path / "absent.txt")


def test_word_that_does_not_match_its_edges_fails(tmp_path):
    with open(case("counter_known.txt")) as handle:
        text = handle.read().replace("3840.0000 5760.0000", "3841.0000 5760.0000")
    path = tmp_path / "wrong_word.txt"
    path.write_text(text)
    with pytest.raises(trains.TrainError, match="does not match"):
        trains.read_cases(path)


@pytest.mark.parametrize("period, edges, first", [(-300.0, 10, 150.0), (math.nan, 10, 150.0), (300.0, 0, 150.0),
                                                  (300.0, 10, 0.0), (None, 10, 150.0)])
def test_bad_train_arguments_fail(period, edges, first):
    with pytest.raises(trains.TrainError):
        trains.edge_train(period, edges, first)
