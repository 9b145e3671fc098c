# ----------------------------------------------------------------------------
# test_model.py  period and noise model, and its bench's input checks
# ----------------------------------------------------------------------------
import math
import os

import pytest

from tinycapratio import model, model_bench


def oscillator(**changes):
    values = dict(capacitance=2.0e-12, parasitic=0.0, swing=0.4, trip_high=0.0, trip_low=0.0,
                  source=5e-6, sink=5e-6, delay_high=0.0, delay_low=0.0)
    values.update(changes)
    return model.Oscillator(**values)


# Periods and reading

def test_period_known_answer():
    assert model.period(oscillator()) == pytest.approx(320e-9)
    assert model.period(oscillator(delay_high=1e-9, delay_low=1e-9)) == pytest.approx(324e-9)
    assert model.period(oscillator(parasitic=0.1e-12)) == pytest.approx(336e-9)


def test_trip_points_widen_or_narrow_the_swing():
    assert model.period(oscillator(trip_high=10e-3)) == pytest.approx(328e-9)
    assert model.period(oscillator(trip_low=10e-3)) == pytest.approx(312e-9)


def test_unequal_currents():
    osc = oscillator(source=4e-6, sink=5e-6)
    assert model.period(osc) == pytest.approx(2e-12 * 0.4 * (1 / 4e-6 + 1 / 5e-6))


def test_delay_acts_as_capacitance():
    osc = oscillator(delay_high=1e-9, delay_low=1e-9)
    assert model.delay_capacitance(osc) == pytest.approx(25e-15)


def test_reading_in_both_orders():
    sensor = oscillator(capacitance=3e-12)
    reference = oscillator()
    assert model.reading(sensor, reference) == pytest.approx(3e-12)
    assert model.reading(reference, sensor) == pytest.approx(2e-12 * 2 / 3)
    assert model.sensitivity(sensor, reference) == pytest.approx(1.0)


# Noise terms

def test_quantization_known_answer():
    terms = model.resolution_terms(oscillator(), oscillator())
    expected = 2e-12 * math.sqrt(2) / math.sqrt(6) / 4096
    assert terms["quantization"] == pytest.approx(expected)
    assert terms["jitter"] == 0 and terms["current"] == 0
    assert terms["total"] == pytest.approx(expected)


def test_jitter_and_current_known_answers():
    noisy = oscillator(threshold_noise=0.4e-3, source_noise=1e-9, sink_noise=1e-9)
    terms = model.resolution_terms(noisy, noisy)
    assert terms["jitter"] == pytest.approx(2e-12 * math.sqrt(2) * math.sqrt(2 / 128) * 1e-3)
    assert terms["current"] == pytest.approx(2e-12 * math.sqrt(2) * math.sqrt(2) * 2e-4 / 2)


def test_more_periods_resolve_better():
    noisy = oscillator(threshold_noise=0.4e-3)
    short = model.resolution_terms(noisy, noisy, periods=32)["total"]
    long = model.resolution_terms(noisy, noisy, periods=128)["total"]
    assert short == pytest.approx(4 * long, rel=0.01)


def test_count_takes_the_next_clock_edge():
    assert model.count(3e-9, 97e-9, 10e-9, 0.0) == 9
    assert model.count(3e-9, 97e-9, 10e-9, 5e-9) == 10


def test_monte_carlo_agrees_with_closed_form():
    noisy = oscillator(threshold_noise=0.5e-3, source_noise=0.5e-9, sink_noise=0.5e-9)
    closed = model.resolution_terms(noisy, noisy)["total"]
    assert model.monte_carlo(noisy, noisy, 3000, 7) == pytest.approx(closed, rel=0.1)


# Block results that cannot fill the model

def test_missing_figure_fails():
    with pytest.raises(model_bench.BenchError, match="latch: no delay_reset_ns"):
        model_bench.need({"latch": {"delay_set_ns": 0.3}}, "latch", "delay_set_ns", "delay_reset_ns")


def test_garbled_figure_fails():
    figures = model_bench.parse_figures("Circuit: x\ntd_h_ns = 1.08\nnoise line\ntd_l_ns = 1.2e-0\n", "comp")
    assert figures == {"td_h_ns": 1.08, "td_l_ns": 1.2}
    with pytest.raises(model_bench.BenchError, match="threshold_h_uv is nan"):
        model_bench.parse_figures("threshold_h_uv = nan\n", "noise")


def test_comparator_input_takes_the_corner_supply():
    figures = {"comp_input": {"c_in_fast_1v62_ff": 4.2, "c_in_fast_1v8_ff": 5.8, "c_in_fast_1v98_ff": 14.6}}
    assert model_bench.comparator_input(figures, 1.8) == pytest.approx(5.8e-15)
    assert model_bench.comparator_input(figures, 1.98) == pytest.approx(14.6e-15)
    with pytest.raises(model_bench.BenchError):
        model_bench.comparator_input(figures, 1.7)


def test_sense_wire_from_the_channel_netlist(tmp_path):
    netlist = tmp_path / "channel.sp"
    netlist.write_text("Cw_sense_s  sense_s  vss  6f\n")
    assert model_bench.sense_wire(str(netlist), "sense_s") == pytest.approx(6e-15)
    with pytest.raises(model_bench.BenchError, match="no wire load on sense_r"):
        model_bench.sense_wire(str(netlist), "sense_r")


def test_bench_without_sign_off_setting_fails(capsys, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
    assert "no dir" in capsys.readouterr().err


def test_decks_exist():
    for deck in model_bench.DECKS.values():
        assert os.path.exists(os.path.join(model_bench.ROOT, deck)), deck
