import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import bias  # noqa: E402
import blocks  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def charging(tau=20e-9, start=10e-9, release=400e-9, stop=600e-9, final=8e-6, step=0.0):
    """A current that rises as 1 - exp(-t/tau) from start and moves by step (a fraction) at release."""
    time = numpy.linspace(0, stop, 60001)
    wave = numpy.where(time < start, 0.0, final * (1 - numpy.exp(-(time - start) / tau)))
    wave = numpy.where(time > release, wave * (1 + step), wave)
    return time, wave


# SETTLING

def test_settle_time_of_an_exponential():
    time, wave = charging()
    assert bias.settle_time(time, wave, 10e-9, 400e-9) == pytest.approx(20e-9 * math.log(200), rel=0.01)


def test_settle_time_is_measured_from_the_start():
    time, wave = charging(start=50e-9)
    assert bias.settle_time(time, wave, 50e-9, 400e-9) == pytest.approx(20e-9 * math.log(200), rel=0.01)


def test_settle_time_fails_when_still_moving_at_the_release():
    time, wave = charging(tau=150e-9)
    with pytest.raises(ValueError, match="too near the release"):
        bias.settle_time(time, wave, 10e-9, 400e-9)


def test_settle_time_fails_without_a_start_up():
    time = numpy.linspace(0, 600e-9, 6001)
    with pytest.raises(ValueError, match="not seen"):
        bias.settle_time(time, numpy.full_like(time, 8e-6), 10e-9, 400e-9)


def test_settle_time_fails_on_a_dead_current():
    time = numpy.linspace(0, 600e-9, 6001)
    with pytest.raises(ValueError, match="zero"):
        bias.settle_time(time, numpy.zeros_like(time), 10e-9, 400e-9)


# RELEASE

def test_release_step_reads_a_drop_as_a_positive_percentage():
    time, wave = charging(step=-0.012)
    assert bias.release_step_pct(time, wave, 400e-9, 150e-9) == pytest.approx(1.2, rel=0.01)


def test_release_step_of_a_quiet_release_is_small():
    time, wave = charging()
    assert bias.release_step_pct(time, wave, 400e-9, 150e-9) < 1e-6


def test_release_step_fails_without_points_after_the_release():
    time, wave = charging(stop=400e-9)
    with pytest.raises(ValueError, match="after the release"):
        bias.release_step_pct(time, wave, 400e-9, 150e-9)


# EDGES

def test_edge_time_finds_one_rising_edge():
    time = numpy.linspace(0, 10e-9, 1001)
    wave = numpy.where(time < 2e-9, 0.0, 0.7)
    assert bias.edge_time(time, wave, 0.7) == pytest.approx(2e-9, abs=2e-11)


def test_edge_time_skips_edges_before_after():
    time = numpy.linspace(0, 10e-9, 1001)
    wave = numpy.where((time < 2e-9) | ((time > 4e-9) & (time < 6e-9)), 0.0, 0.7)
    assert bias.edge_time(time, wave, 0.7, after=5e-9) == pytest.approx(6e-9, abs=2e-11)


def test_edge_time_fails_on_a_missing_edge():
    time = numpy.linspace(0, 10e-9, 1001)
    with pytest.raises(ValueError, match="found 0"):
        bias.edge_time(time, numpy.zeros_like(time), 0.7)


# DECK

def test_deck_wires_the_bias_by_its_ports():
    corner = blocks.Corner("tt", 0.7, Path("header.spice"), Path("cells.spice"), Path("."), None)
    deck, release, stop = bias.bias_deck(corner, "bias")
    ports = (ROOT / "circuits" / "bias.sp").read_text().split("\n")[0].split()[2:]
    assert ports == ["en", "fast", "iref", "vdd", "vss"]
    assert "xbias en fast bias_out vdd 0 bias" in deck.splitlines()
    assert release == pytest.approx(bias.START + bias.HOLD) and stop > release + 1e-6
