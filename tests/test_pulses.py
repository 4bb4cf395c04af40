"""Pulse rate tests"""

from pathlib import Path

import numpy as np
import pytest

from measure import pulses

CASES = Path(__file__).parent / "cases"


# Rate of known trains

def test_rate_100khz():
    edges = pulses.load_edges(CASES / "pulses_100khz.txt")
    assert edges.size == 21
    assert pulses.pulse_rate(edges) == pytest.approx(100e3, rel=1e-9)


def test_rate_50khz():
    edges = pulses.load_edges(CASES / "pulses_50khz.txt")
    assert pulses.pulse_rate(edges) == pytest.approx(50e3, rel=1e-9)


def test_rate_counts_intervals_not_edges():
    edges = pulses.load_edges(CASES / "pulses_100khz.txt")[:3]
    assert pulses.pulse_rate(edges) == pytest.approx(100e3, rel=1e-9)


def test_rate_skips_settling():
    edges = pulses.load_edges(CASES / "pulses_settle.txt")
    assert pulses.pulse_rate(edges, settle=40e-6) == pytest.approx(100e3, rel=1e-9)
    unsettled = pulses.pulse_rate(edges)
    assert unsettled == pytest.approx(24 / (246.35e-6 - 3e-6), rel=1e-9)
    assert abs(unsettled - 100e3) > 1e3


def test_rate_stops_at_limit():
    edges = pulses.load_edges(CASES / "pulses_100khz.txt")
    chosen = pulses.select_edges(edges, settle=0.0, stop=55e-6)
    assert chosen.size == 6
    assert chosen[-1] == pytest.approx(55e-6)


# Waveform crossings

def test_waveform_rising_edges():
    edges = pulses.load_edges(CASES / "pulse_waveform.txt", threshold=0.6)
    assert edges.size == 12
    assert edges[0] == pytest.approx(2.0025e-6, abs=1e-12)
    assert edges[1] == pytest.approx(12.0025e-6, abs=1e-12)
    assert pulses.pulse_rate(edges) == pytest.approx(100e3, rel=1e-9)


def test_waveform_falling_edges():
    edges = pulses.load_edges(CASES / "pulse_waveform.txt", threshold=0.6, falling=True)
    assert edges.size == 12
    assert edges[0] == pytest.approx(3.0025e-6, abs=1e-12)


def test_waveform_threshold_interpolates():
    edges = pulses.waveform_edges([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 0.0], 0.25)
    assert edges.tolist() == pytest.approx([0.25])
    edges = pulses.waveform_edges([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 0.0], 0.25, falling=True)
    assert edges.tolist() == pytest.approx([2.75])


def test_waveform_needs_threshold():
    with pytest.raises(ValueError, match="needs a threshold"):
        pulses.load_edges(CASES / "pulse_waveform.txt")


# First valid pulse

def test_first_valid_pulse():
    edges = pulses.load_edges(CASES / "pulses_settle.txt")
    first = pulses.first_valid_pulse(edges, 10e-6, 0.02)
    assert first == pytest.approx(36.25e-6, abs=1e-12)


def test_first_valid_pulse_uses_tolerance():
    edges = pulses.load_edges(CASES / "pulses_settle.txt")
    first = pulses.first_valid_pulse(edges, 10e-6, 0.03)
    assert first == pytest.approx(26e-6, abs=1e-12)


def test_first_valid_pulse_rejects_short_interval():
    edges = np.array([0.0, 5e-6, 15.5e-6, 25.5e-6])
    first = pulses.first_valid_pulse(edges, 10e-6, 0.02)
    assert first == pytest.approx(15.5e-6, abs=1e-12)


def test_first_valid_pulse_needs_a_steady_interval():
    edges = pulses.load_edges(CASES / "pulses_50khz.txt")
    with pytest.raises(ValueError, match="no interval"):
        pulses.first_valid_pulse(edges, 10e-6, 0.02)


# Bad input

@pytest.mark.parametrize(
    "name, message",
    [
        ("does_not_exist.txt", "no such file"),
        ("pulses_empty.txt", "no data"),
        ("pulses_one_edge.txt", "at least two edges"),
        ("pulses_garbled.txt", "not a number"),
        ("pulses_unsorted.txt", "do not increase"),
        ("pulses_nan.txt", "NaN"),
    ],
)
def test_bad_file_fails(name, message):
    with pytest.raises(ValueError, match=message):
        pulses.load_edges(CASES / name)


def test_garbled_line_is_named():
    with pytest.raises(ValueError, match=r"pulses_garbled\.txt:4"):
        pulses.load_edges(CASES / "pulses_garbled.txt")


def test_settle_leaving_one_edge_fails():
    edges = pulses.load_edges(CASES / "pulses_100khz.txt")
    with pytest.raises(ValueError, match="at least two edges"):
        pulses.pulse_rate(edges, settle=200e-6)


# Command line

def test_command_line_prints_figures(capsys):
    status = pulses.main([str(CASES / "pulses_settle.txt"), "--settle-us", "40", "--steady-us", "10"])
    assert status == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines)
    assert float(figures["pulse_khz"]) == pytest.approx(100.0, rel=1e-9)
    assert float(figures["first_valid_us"]) == pytest.approx(36.25, abs=1e-6)
    assert int(figures["edges"]) == 21


def test_command_line_fails_on_garbled_file(capsys):
    status = pulses.main([str(CASES / "pulses_garbled.txt")])
    assert status != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not a number" in captured.err
