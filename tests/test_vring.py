import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import loop  # noqa: E402
import vring  # noqa: E402


def ring_edges(period, stop, first=0.05e-9, stretched=(), drift=0.0):
    """Rising edges of a ring of a period that drifts by a share each period, with some periods lengthened."""
    edges, at, length = [], first, period
    while at < stop:
        edges.append(at)
        length *= 1 + drift
        at += length + dict(stretched).get(len(edges) - 1, 0.0)
    return numpy.array(edges)


# WINDOWS AND PERIODS

def test_cycle_windows_start_at_the_fit_window():
    windows = vring.cycle_windows(375e6, 2)
    assert windows[0][0] == pytest.approx(blocks.SETTLE - 20e-12)
    assert windows[0][1] == pytest.approx(loop.fit_slot(375e6) - 20e-12)
    assert windows[1][1] - windows[1][0] == pytest.approx(1 / 375e6)


def test_periods_take_whole_periods_inside_the_window():
    starts, lengths = vring.periods(numpy.arange(10) * 1e-9, 1.5e-9, 6.5e-9)
    assert starts.tolist() == pytest.approx([2e-9, 3e-9, 4e-9, 5e-9])
    assert lengths == pytest.approx([1e-9] * 4)


def test_periods_fail_on_a_short_window():
    with pytest.raises(ValueError):
        vring.periods(numpy.arange(10) * 1e-9, 1.5e-9, 4e-9)


def test_mean_frequency_of_a_steady_ring():
    assert vring.mean_frequency(numpy.arange(40) * 0.25e-9, 1e-9, 8e-9) == pytest.approx(4e9)


# RING ALONE AGAINST THE TOP LEVEL

def test_frequency_shift_has_the_sign_of_a_faster_ring_alone():
    top = numpy.arange(40) * 0.2505e-9
    alone = numpy.arange(40) * 0.25e-9
    assert vring.frequency_shift_pct(top, alone, 1e-9, 8e-9) == pytest.approx(0.2, rel=1e-6)
    assert vring.frequency_shift_pct(alone, top, 1e-9, 8e-9) == pytest.approx(-0.1996, rel=1e-3)


def test_stretch_of_one_period_against_a_drifting_ring():
    period, stop = 0.22e-9, 6e-9
    alone = ring_edges(period, stop, drift=2e-3)
    top = ring_edges(period * 1.0005, stop, drift=2e-3, stretched=[(10, 3e-12)])
    change, held, step = vring.stretch(top, alone, 0.78e-9, 5.5e-9)
    assert change == pytest.approx(3e-12, abs=0.1e-12) and step == pytest.approx(3e-12, abs=0.2e-12)
    assert held == pytest.approx(numpy.median(numpy.diff(top[(top >= 0.78e-9) & (top <= 5.5e-9)])))


def test_stretch_keeps_the_sign_of_a_shortened_period():
    alone = ring_edges(0.3e-9, 6e-9)
    top = ring_edges(0.3e-9, 6e-9, stretched=[(8, -1.2e-12), (12, 0.5e-12)])
    change, _, step = vring.stretch(top, alone, 0.5e-9, 5.5e-9)
    assert change == pytest.approx(-1.2e-12, abs=0.05e-12)
    assert step == pytest.approx(1.2e-12, abs=0.1e-12)


def test_phase_step_sums_a_stretch_spread_over_periods():
    alone = ring_edges(0.22e-9, 6e-9)
    top = ring_edges(0.22e-9, 6e-9, stretched=[(9, 1e-12), (10, 0.8e-12), (11, 0.4e-12)])
    change, _, step = vring.stretch(top, alone, 0.5e-9, 5.5e-9)
    assert change == pytest.approx(1e-12, abs=0.05e-12) and step == pytest.approx(2.2e-12, abs=0.1e-12)


def test_stretch_is_zero_for_equal_runs_whatever_their_phase():
    alone = ring_edges(0.25e-9, 6e-9)
    change, held, step = vring.stretch(alone + 0.1e-9, alone, 0.5e-9, 5.5e-9)
    assert abs(change) < 1e-16 and step < 1e-15 and held == pytest.approx(0.25e-9)


def test_worst_signed_takes_the_largest_magnitude_in_either_order():
    assert vring.worst_signed([0.01, -0.03, 0.02]) == -0.03
    assert vring.worst_signed([-0.02, 0.03]) == 0.03


def test_read_edges_fails_on_a_short_run(tmp_path):
    path = tmp_path / "top.txt"
    path.write_text(" time v(lane0) v(vring)\n 0 0 0.4\n 1e-9 0.7 0.4\n")
    with pytest.raises(RuntimeError):
        vring.read_edges(path, 0.7, 2e-9)


# THE RING ALONE'S DECK

def test_ring_fit_deck_has_no_bank_detector_or_reference(monkeypatch, tmp_path):
    top = tmp_path / "top.sp"
    top.write_text("\n".join([
        ".subckt prism_lanes ref loop_en vdd vss", "xring s0 vring vicp vdd vss ring",
        "xpfd ref fb loop_en up upb dn dnb vdd vss pfd", "xpump up upb dn dnb vicp vring s0 vdd vss chargepump",
        "xstore up dn ref loop_en vicp vring s0 vdd vss storage_bank", "Cw_up up vss {0.15f*cscale}", ".ends prism_lanes"]))
    netlist = tmp_path / "cells.sp"
    netlist.write_text("\n".join([".subckt ring s0 vring vicp vdd vss", "xcore vring vdd vss ring_core", ".ends ring"]))
    monkeypatch.setattr(blocks, "TOP", top)
    corner = blocks.Corner("tt", 0.7, tmp_path / "header.spice", netlist, tmp_path, 375e6)
    deck = loop.ring_fit_deck(corner, 35, [17], "alone", cycles=2, detector=False)
    instances = [line.split()[-1] for line in deck.splitlines() if line[:1] == "x"]
    assert instances == ["ring_core", "chargepump"]
    for line in ("vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}", "xcore_xring vring_core vdd 0 ring_core"):
        assert line in deck.splitlines()
    assert "ref_source" not in deck and "loop_en" not in deck
    assert f"tran 3e-12 {loop.fit_slot(375e6, 2) + 0.1e-9:.6g} " in deck
    full = loop.fit_deck(corner, 35, [17], "top", cycles=2)
    assert "xpfd ref ref loop_en" in full and "storage_bank" in full and "ref_source" in full
    unbanked = loop.ring_fit_deck(corner, 35, [17], "fit", cycles=2)
    assert "xpfd ref ref loop_en" in unbanked and "storage_bank" not in unbanked and "vup up 0 0" not in unbanked


def test_ring_fit_deck_holds_only_its_own_free_nodes_at_the_start(monkeypatch, tmp_path):
    top = tmp_path / "top.sp"
    top.write_text("\n".join([
        ".subckt prism_lanes ref loop_en vdd vss", "xring s0 vring vicp p0 vdd vss ring",
        "xpfd ref fb loop_en up upb dn dnb vdd vss pfd", "xpump up upb dn dnb vicp vring s0 vdd vss chargepump",
        "xstore up dn ref loop_en vicp vring s0 vdd vss storage_bank", ".ends prism_lanes"]))
    netlist = tmp_path / "cells.sp"
    netlist.write_text("\n".join([".subckt ring s0 vring vicp p0 vdd vss", "xcore vring p0 vdd vss ring_core", ".ends ring"]))
    monkeypatch.setattr(blocks, "TOP", top)
    corner = blocks.Corner("ff", 0.7, tmp_path / "header.spice", netlist, tmp_path, 375e6)
    start = {"vicp": 0.38, "up": 0.0, "xpfd.arm": 0.7, "xpump.vcp": 0.39, "xstore.x0.m": 0.7, "held0": 0.7, "vdd": 0.7,
             "p0": 0.1, "xcore_xring.n1": 0.2}
    held = " ".join(line for line in loop.ring_fit_deck(corner, 35, [17], "fit", 2, True, start).splitlines()
                    if line.startswith(".ic") and "v(p0)={0*vdd}" not in line)
    assert all(f"v({node})=" in held for node in ("vicp", "up", "xpfd.arm", "xpump.vcp"))
    assert not any(f"v({node})=" in held for node in ("xstore.x0.m", "held0", "vdd", "p0", "xcore_xring.n1"))
    alone = " ".join(line for line in loop.ring_fit_deck(corner, 35, [17], "alone", 2, False, start).splitlines()
                     if line.startswith(".ic") and "v(p0)={0*vdd}" not in line)
    assert "v(vicp)=" in alone and "v(xpump.vcp)=" in alone
    assert not any(f"v({node})=" in alone for node in ("up", "xpfd.arm"))


def test_runs_step_at_a_fiftieth_of_the_picked_cycle_with_the_ff_cap(monkeypatch, tmp_path):
    steps = []
    monkeypatch.setattr(loop, "run_fit", lambda corner, band, codes, name, cycles, step, **kinds: steps.append((band, codes, step, kinds)) or 1.0)
    pick = blocks.Pick(8, 16, 0.0, 2.8e9, 3.2e9)
    for name in ("tt", "ff"):
        corner = blocks.Corner(name, 0.7, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 250e6)
        vring.run(corner, pick, "top")
    assert steps[0][:2] == (8, [16]) and steps[0][3] == vring.RUNS["top"]
    assert steps[0][2] == pytest.approx(1 / (50 * 3.0e9 * blocks.PREDICTION_MARGIN), abs=1e-14)
    assert steps[1][2] == loop.MAX_STEP["ff"]
