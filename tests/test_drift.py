import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import blocks  # noqa: E402
import drift  # noqa: E402


# BRACKET

def test_bracket_finds_the_neighbouring_bands():
    frequencies = {band: 3.0e9 * (1 + 0.02 * band) for band in range(10)}
    assert drift.bracket(frequencies, 3.25e9) == (4, 5)


def test_bracket_fails_outside_the_bands():
    frequencies = {band: 3.0e9 * (1 + 0.02 * band) for band in range(10)}
    with pytest.raises(ValueError, match="outside"):
        drift.bracket(frequencies, 2.9e9)


def test_bracket_fails_on_a_gap():
    with pytest.raises(ValueError, match="not neighbours"):
        drift.bracket({0: 3.0e9, 16: 3.5e9}, 3.2e9)


# LOCK CODE

def test_lock_code_interpolates_in_the_grid():
    codes = [0, 8, 16, 24, 32]
    frequencies = [3.0e9, 3.04e9, 3.08e9, 3.12e9, 3.16e9]
    assert drift.lock_code(codes, frequencies, 3.05e9) == 10


def test_lock_code_fails_outside_the_band():
    with pytest.raises(ValueError, match="outside"):
        drift.lock_code([0, 32], [3.0e9, 3.16e9], 3.2e9)


def test_lock_code_fails_on_a_falling_band():
    with pytest.raises(ValueError, match="does not rise"):
        drift.lock_code([0, 16, 32], [3.0e9, 2.9e9, 3.1e9], 3.05e9)


# MARGIN

def test_margin_is_the_nearer_rail():
    assert drift.margin_pct(2.85e9, 3.3e9, 3.0e9) == pytest.approx(5.0)
    assert drift.margin_pct(2.7e9, 3.06e9, 3.0e9) == pytest.approx(2.0)


def test_margin_is_negative_past_a_rail():
    assert drift.margin_pct(3.06e9, 3.3e9, 3.0e9) == pytest.approx(-2.0)


# CONDITIONS

def header(tmp_path, text):
    path = tmp_path / "header.spice"
    path.write_text(text)
    return blocks.Corner("ff", 0.735, path, tmp_path / "cells.spice", tmp_path, None)


def test_condition_corner_moves_temperature_and_supply(tmp_path):
    corner = header(tmp_path, "* ff\n.temp -40\n.param vdd=0.735\n.param rscale=0.8\n")
    moved = drift.condition_corner(corner, 125, 0.665)
    text = moved.header.read_text()
    assert ".temp 125\n" in text and ".param vdd=0.665\n" in text and ".param rscale=0.8" in text
    assert moved.vdd == 0.665 and corner.header.read_text().count("-40") == 1


def test_condition_corner_fails_without_a_temperature_line(tmp_path):
    corner = header(tmp_path, "* ff\n.param vdd=0.735\n")
    with pytest.raises(RuntimeError, match="expected one"):
        drift.condition_corner(corner, 125, 0.665)
