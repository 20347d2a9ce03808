import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import blocks  # noqa: E402
import drift  # noqa: E402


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
