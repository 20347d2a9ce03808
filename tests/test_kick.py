import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import blocks  # noqa: E402
import kick  # noqa: E402

FREQUENCY = 4e9


def ring(events, gain=0.25, lag_gain=None, tau=2e-9, start=0.05e-9, stop=40e-9):
    """Edge times of a ring at FREQUENCY that each event advances by gain times its offset, with an exponential tail."""
    edges = numpy.arange(start, stop, 1 / FREQUENCY)
    moved = edges - 3e-12 * numpy.exp(-edges / tau)
    for at, offset in events:
        slope = gain if offset >= 0 or lag_gain is None else lag_gain
        after = edges > at
        moved[after] -= slope * offset * (1 - numpy.exp(-(edges[after] - at) / tau))
    return moved


def quiet():
    return ring([])


def one_segment(kicks=kick.KICKS_UI):
    events, spans, _ = kick.schedule([kick.Segment(32, 16, kicks)], FREQUENCY)
    return events[0], spans[0]


# FIT

def fitted_gains(kicked, events, span):
    shifts, tau = kick.fit_shifts(kicked, quiet(), [at for at, _ in events], span)
    return kick.gains(shifts, [offset for _, offset in events]), tau


def test_fit_recovers_known_gains():
    events, span = one_segment()
    gains, tau = fitted_gains(ring(events), events, span)
    assert gains == pytest.approx([0.25] * 4, rel=0.01)
    assert tau == pytest.approx(2e-9, rel=0.05)


def test_fit_sees_a_weak_lag_and_its_mismatch():
    events, span = one_segment()
    gains, _ = fitted_gains(ring(events, lag_gain=0.20), events, span)
    assert gains == pytest.approx([0.25, 0.20, 0.25, 0.20], rel=0.01)
    assert kick.mismatch_pct(kick.KICKS_UI, gains) == pytest.approx(100 * 0.05 / 0.225, rel=0.03)


def test_fit_keeps_the_sign_of_a_wrong_way_kick():
    events, span = one_segment()
    gains, _ = fitted_gains(ring(events, gain=-0.25), events, span)
    assert gains[0] == pytest.approx(-0.25, rel=0.01)


def test_fit_fails_without_edges():
    events, span = one_segment()
    with pytest.raises(ValueError, match="too few"):
        kick.fit_shifts(numpy.array([1e-9, 2e-9]), quiet(), [at for at, _ in events], span)


def test_fit_fails_on_a_tail_that_never_settles():
    events, span = one_segment()
    with pytest.raises(ValueError, match="did not settle"):
        kick.fit_shifts(ring(events, tau=1e-6), ring([], tau=1e-6), [at for at, _ in events], span)


def test_advance_pairs_each_edge_with_the_nearest():
    quiet_edges = numpy.arange(10) * 250e-12
    assert kick.advance(quiet_edges - 5e-12, quiet_edges) == pytest.approx([5e-12] * 10)
    with pytest.raises(ValueError):
        kick.advance(numpy.array([1e-9]), quiet_edges)


# GAINS

def test_gains_are_advance_over_offset():
    assert kick.gains([0.3e-10, -0.3e-10], [1e-10, -1e-10]) == pytest.approx([0.3, 0.3])


def test_gains_need_unequal_edges():
    with pytest.raises(ValueError, match="unequal edges"):
        kick.gains([1e-11, 0.0], [1e-10, 0.0])


def test_mismatch_takes_the_worst_pair_in_either_order():
    assert kick.mismatch_pct((0.1, -0.1, 0.5, -0.5), [0.25, 0.25, 0.20, 0.30]) == pytest.approx(40.0)
    assert kick.mismatch_pct((0.1, -0.1, 0.5, -0.5), [0.20, 0.30, 0.25, 0.25]) == pytest.approx(40.0)


def test_mismatch_needs_a_pair():
    with pytest.raises(ValueError):
        kick.mismatch_pct((0.1, 0.5), [0.25, 0.25])


def test_spread_in_percent_of_the_mean():
    assert kick.spread_pct([0.2, 0.3]) == pytest.approx(40.0)
    with pytest.raises(ValueError):
        kick.spread_pct([0.25])


# DECK

def test_kick_times_lead_and_lag():
    reference, feedback = kick.kick_times([(1e-9, 0.5 / FREQUENCY), (2e-9, -0.5 / FREQUENCY)])
    assert feedback[0] - reference[0] == pytest.approx(0.5 / FREQUENCY)
    assert reference[1] - feedback[1] == pytest.approx(0.5 / FREQUENCY)


def test_events_stay_off_the_step_grid():
    events, spans, _ = kick.schedule([kick.Segment(0, 0, kick.KICKS_UI), kick.Segment(0, 32, (0.5, -0.5))], FREQUENCY)
    for grid in (2.5e-12, 3e-12, 4e-12):
        for at, _ in [event for times in events for event in times]:
            assert abs(at / grid - round(at / grid)) > 0.02
    assert spans[1][0] == pytest.approx(spans[0][1])


def test_multiplier_reads_the_device_in_its_subcircuit(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\nNsrc a b b b pmos_lvt l=80n nfin=1 m=3\n.ends other\n"
                       ".subckt chargepump up vdd\nNsrc tail pbias vdd vdd pmos_lvt l=80n nfin=16 m=96 $ note\n.ends chargepump\n")
    assert kick.multiplier(netlist, "chargepump", "Nsrc") == 96
    assert kick.multiplier(netlist, "other", "Nsrc") == 3


def test_multiplier_fails_without_the_device(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(RuntimeError):
        kick.multiplier(netlist, "chargepump", "Nsrc")


def test_source_currents_are_window_means():
    time = numpy.linspace(0, 2e-9, 201)
    unit, source = kick.CURRENT_PROBES["unit"], kick.CURRENT_PROBES["source"]
    waves = {"time": time, unit: -3.5e-6 + 1e-6 * numpy.sin(2 * numpy.pi * 4e9 * time),
             source: numpy.where(time < 1e-9, -4.0e-6, -8.0e-6)}
    found = kick.mean_currents(waves, (time >= 0.5e-9) & (time < 1e-9))
    assert found == {"unit": pytest.approx(3.5e-6, rel=0.02), "source": pytest.approx(4.0e-6)}


def test_source_currents_fail_without_a_probe_or_a_window():
    time = numpy.linspace(0, 2e-9, 201)
    with pytest.raises(RuntimeError, match="no source"):
        kick.mean_currents({"time": time, kick.CURRENT_PROBES["unit"]: time * 0}, time < 1e-9)
    with pytest.raises(RuntimeError, match="no time points"):
        kick.mean_currents({"time": time}, time < 0)


def test_deck_starts_the_detector_reset_without_a_free_operating_point(tmp_path):
    corner = blocks.Corner("tt", 0.7, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, None)
    deck, *_ = kick.kick_deck(corner, [kick.Segment(7, 15, (0.5,))], 3e9, "kick")
    lines = deck.splitlines()
    assert "op" not in [line.strip() for line in lines]
    held = " ".join(line for line in lines if line.startswith(".ic"))
    assert "v(xpfd.upsetb)={vdd}" in held and "v(xpfd.dnsetb)={vdd}" in held
    assert all(probe in deck for probe in kick.CURRENT_PROBES.values())


def test_quiet_twin_breaks_its_steps_at_the_kicked_edges(tmp_path):
    corner = blocks.Corner("tt", 0.7, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, None)
    kicked = [kick.Segment(7, 15, (0.1, -0.5))]
    quiet = [kick.Segment(7, 15, (0.0, 0.0))]
    kicked_times, quiet_times = kick.edge_times(kicked, 3e9), kick.edge_times(quiet, 3e9)
    assert len(kicked_times) == 4 and len(quiet_times) == 2
    quiet_deck, *_ = kick.kick_deck(corner, quiet, 3e9, "quiet", twin=kicked_times)
    twin = [line for line in quiet_deck.splitlines() if line.startswith("vtwin ")]
    assert len(twin) == 1
    repeated = [at for at in kicked_times if at not in quiet_times]
    assert all(f"{at:.7g} {{vdd}}" in twin[0] for at in repeated)
    assert all(f"{at:.7g} {{vdd}}" not in twin[0] for at in quiet_times)
    kicked_deck, *_ = kick.kick_deck(corner, kicked, 3e9, "kicked", twin=quiet_times)
    assert "vtwin" not in kicked_deck


# HEADROOM

def test_smallest_drop_stops_at_the_first_disagreement():
    points = [(0.20, 1.0), (0.05, 2.0), (0.15, 3.0), (0.10, 7.0)]
    assert kick.smallest_drop(points) == pytest.approx(0.125)
    assert kick.smallest_drop(list(reversed(points))) == pytest.approx(0.125)


def test_smallest_drop_is_the_last_point_when_all_agree():
    assert kick.smallest_drop([(0.2, 1.0), (0.1, 4.0)]) == pytest.approx(0.1)


def test_smallest_drop_fails_when_nothing_agrees():
    with pytest.raises(ValueError):
        kick.smallest_drop([(0.2, 9.0), (0.1, 12.0)])


def test_step_is_a_fiftieth_of_the_fastest_cycle_off_the_event_grid():
    corner = blocks.Corner("tt", 0.7, Path("h"), Path("n"), Path("."), None)
    assert kick.step(corner) == blocks.TUNING_STEP["tt"]
    assert kick.step(corner, 3.0e9) == pytest.approx(6.66e-12, abs=1e-18)
    on_grid = [1000 * 6.66e-12]
    nudged = kick.step(corner, 3.0e9, on_grid)
    assert nudged < 6.66e-12 and kick.off_grid(on_grid, nudged)


def test_step_keeps_the_ring_cap_at_ff():
    corner = blocks.Corner("ff", 0.735, Path("h"), Path("n"), Path("."), None)
    assert kick.step(corner, 3.0e9) == pytest.approx(blocks.RING_MAX_STEP["ff"], abs=1e-18)
