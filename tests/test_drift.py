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


def test_hold_step_covers_the_hot_end_under_the_ring_cap(tmp_path):
    pick = blocks.Pick(35, 16, 0.0, 4.2e9, 4.77e9)
    tt = blocks.Corner("tt", 0.7, tmp_path / "h", tmp_path / "n", tmp_path, None)
    ff = blocks.Corner("ff", 0.735, tmp_path / "h", tmp_path / "n", tmp_path, None)
    assert drift.hold_step(tt, pick) == pytest.approx(1 / (50 * 4.77e9 * drift.END_RISE * blocks.PREDICTION_MARGIN), abs=1e-14)
    assert drift.hold_step(ff, blocks.Pick(4, 16, 0.0, 2.8e9, 3.0e9)) == blocks.RING_MAX_STEP["ff"]


def test_a_hold_faster_than_its_step_allows_fails(monkeypatch, tmp_path):
    corner = blocks.Corner("tt", 0.7, tmp_path / "h", tmp_path / "n", tmp_path, None)
    monkeypatch.setattr(blocks, "run_spice", lambda deck, folder, name, needed=None: ("", 1.0))
    monkeypatch.setattr(drift, "stepped_deck", lambda corner, points, name, iref=None, step=None: ("", 1e-8))
    found = [drift.Held(4.0e9, 1e-5, 0.4), drift.Held(3.9e9, 1e-5, 0.4), drift.Held(4.1e9, 1e-5, 0.4)]
    monkeypatch.setattr(drift, "parse_stepped", lambda folder, name, count, vdd: found)
    assert drift.stepped(corner, [(1, 1)] * 3, "hold", step=4.8e-12)[0] == found
    with pytest.raises(RuntimeError, match="under 50 steps"):
        drift.stepped(corner, [(1, 1)] * 3, "hold", step=5.0e-12)
