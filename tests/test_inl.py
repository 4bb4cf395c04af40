"""Endpoint INL tests"""

from pathlib import Path

import numpy as np
import pytest

from measure import inl

CASES = Path(__file__).parent / "cases"


# Worst point in both orders

@pytest.mark.parametrize(
    "name, index, deviation",
    [
        ("inl_positive_worst.txt", 5, 0.25),
        ("inl_negative_worst.txt", 11, -0.25),
        ("inl_negative_first.txt", 4, -0.25),
        ("inl_positive_last.txt", 10, 0.25),
    ],
)
def test_worst_point(name, index, deviation):
    inputs, rates = inl.load_points(CASES / name)
    assert inputs.size == 16
    result = inl.endpoint_inl(inputs, rates)
    assert result.inl_pct == pytest.approx(0.25, abs=1e-4)
    assert result.index == index
    assert result.input_mv == pytest.approx(inputs[index])
    assert result.deviation_khz == pytest.approx(deviation, abs=1e-4)


def test_endpoints_remove_gain_and_offset():
    inputs = np.array([1.0, 10.0, 25.0, 50.0])
    rates = 0.7 + 1.9 * inputs
    rates[2] += 0.1
    result = inl.endpoint_inl(inputs, rates)
    assert result.inl_pct == pytest.approx(0.1, abs=1e-9)
    assert result.index == 2


def test_full_scale_sets_percent():
    inputs, rates = inl.load_points(CASES / "inl_positive_worst.txt")
    result = inl.endpoint_inl(inputs, rates, full_scale_khz=50.0)
    assert result.inl_pct == pytest.approx(0.5, abs=2e-4)


def test_straight_line_has_no_inl():
    inputs = np.linspace(1.0, 50.0, 16)
    result = inl.endpoint_inl(inputs, 2.0 * inputs)
    assert result.inl_pct == pytest.approx(0.0, abs=1e-12)


# Bad input

@pytest.mark.parametrize(
    "name, message",
    [
        ("does_not_exist.txt", "no such file"),
        ("inl_two_points.txt", "at least three points"),
        ("inl_unsorted.txt", "increasing order"),
        ("inl_duplicate.txt", "duplicate input"),
        ("inl_nan.txt", "NaN"),
        ("inl_garbled.txt", "not a number"),
        ("pulses_empty.txt", "no data"),
        ("pulses_100khz.txt", "two columns"),
    ],
)
def test_bad_file_fails(name, message):
    with pytest.raises(ValueError, match=message):
        inl.load_points(CASES / name)


def test_mismatched_lengths_fail():
    with pytest.raises(ValueError, match="inputs but"):
        inl.endpoint_inl([1.0, 2.0, 3.0], [1.0, 2.0])


def test_nan_in_arrays_fails():
    with pytest.raises(ValueError, match="NaN"):
        inl.endpoint_inl([1.0, 2.0, 3.0], [1.0, float("nan"), 3.0])


# Command line

def test_command_line_prints_figures(capsys):
    status = inl.main([str(CASES / "inl_negative_worst.txt")])
    assert status == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines)
    assert float(figures["inl_pct"]) == pytest.approx(0.25, abs=1e-4)
    assert float(figures["inl_input_mv"]) == pytest.approx(36.933333, abs=1e-5)


def test_command_line_fails_on_missing_file(capsys):
    status = inl.main([str(CASES / "does_not_exist.txt")])
    assert status != 0
    assert "no such file" in capsys.readouterr().err
