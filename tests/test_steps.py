import re
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import blocks  # noqa: E402
import kick  # noqa: E402
import loop  # noqa: E402


def corner(name="tt", fref=375e6):
    return blocks.Corner(name, 0.7, Path("header.spice"), Path("cells.spice"), Path("."), fref)


def waveform(text, vdd=0.7):
    """(times, volts) of a pwl(...) text, with {expressions} of vdd evaluated."""
    words = text[text.index("(") + 1:text.rindex(")")].split()
    times = numpy.array([float(word) for word in words[0::2]])
    volts = numpy.array([eval(word.strip("{}"), {"vdd": vdd}) for word in words[1::2]])
    return times, volts


# RING STEPS

def test_ring_step_follows_fifty_steps_a_cycle():
    assert blocks.ring_step(corner(), 4.5e9) == pytest.approx(4.444e-12, rel=1e-3)
    assert blocks.ring_step(corner(), 9e9) == pytest.approx(2.222e-12, rel=1e-3)


def test_ring_step_keeps_under_the_stall_limit():
    assert blocks.ring_step(corner(), 3.0e9) == pytest.approx(5e-12)
    assert blocks.ring_step(corner("ff"), 4.5e9) == pytest.approx(2.5e-12)
    assert blocks.ring_step(corner("ss"), 3.0e9) == pytest.approx(4e-12)


def test_closed_loop_and_fit_steps_take_the_output_frequency():
    assert loop.transistor_step(corner(), 375e6) == pytest.approx(4.444e-12, rel=1e-3)
    assert loop.fit_step(corner(fref=375e6)) == pytest.approx(4.444e-12, rel=1e-3)
    assert loop.transistor_step(corner(), 250e6) == pytest.approx(5e-12)


def test_kick_step_at_a_lock_point_and_for_a_sweep():
    assert kick.step(corner(), 4.5e9) == pytest.approx(4.444e-12, rel=1e-3)
    assert kick.step(corner()) == blocks.TUNING_STEP["tt"]


def test_kick_deck_at_a_lock_point_takes_the_ring_step():
    deck, *_ = kick.kick_deck(corner(), [kick.Segment(7, 15, (0.5,))], 4.5e9, "kick", lock=True)
    assert "tran 4.44e-12 " in deck
    deck, *_ = kick.kick_deck(corner(), [kick.Segment(7, 15, (0.5,))], 4.5e9, "kick")
    assert "tran 3e-12 " in deck


# FREE STEPS

def test_free_step_is_the_fixed_step_with_a_maximum():
    step = loop.FreeStep(4e-12, 20e-12)
    assert step == 4e-12 and step.maximum == 20e-12 and step - 1e-12 == pytest.approx(3e-12)


@pytest.mark.parametrize("fixed, maximum", [(4e-12, 3e-12), (0.0, 20e-12), (-4e-12, 20e-12)])
def test_free_step_refuses_a_maximum_below_the_fixed_step(fixed, maximum):
    with pytest.raises(ValueError):
        loop.FreeStep(fixed, maximum)


def test_loop_deck_writes_free_steps_and_guarded_sources():
    edges = loop.reference_edges(3.2e-9, 375e6, 3)
    circuit = ["xpfd ref fb loop_en up upb dn dnb vdd 0 pfd"]
    fixed = loop.loop_deck(corner(), 38, 15, 375e6, edges, 12e-9, 4e-12, "loop", (), circuit)
    free = loop.loop_deck(corner(), 38, 15, 375e6, edges, 12e-9, loop.FreeStep(4e-12, 20e-12), "loop", (), circuit)
    assert "tran 4e-12 1.2e-08 0 4e-12" in fixed
    assert "tran 4e-12 1.2e-08 0 2e-11" in free
    source = lambda deck: next(line for line in deck.splitlines() if line.startswith("vref_source"))
    assert len(source(free).split()) > 2 * len(source(fixed).split())


# GUARDED SOURCES

def test_unguarded_reference_source_keeps_its_text():
    edges = [(0.2e-9, 1e-9), (3.283021234e-9, 1.3333e-9)]
    assert loop.reference_source(edges, 2.6667e-9) == ("pwl(0 {vdd} 2e-10 {vdd} 2.2e-10 0 1.2e-09 0 1.22e-09 {vdd} "
                                                       "3.28302e-09 {vdd} 3.30302e-09 0 4.61632e-09 0 4.63632e-09 {vdd})")


def test_guard_leaves_the_waveform_unchanged():
    edges = loop.reference_edges(3.283021e-9, 375e6, 4)
    plain = waveform(loop.reference_source(edges, 1 / 375e6))
    guarded = waveform(loop.reference_source(edges, 1 / 375e6, guard=True))
    probe = numpy.linspace(0, guarded[0][-1], 200001)
    assert numpy.max(numpy.abs(numpy.interp(probe, *plain) - numpy.interp(probe, *guarded))) < 1e-9
    assert len(guarded[0]) > 3 * len(plain[0])


def test_guard_puts_breakpoints_inside_each_ramp_and_after_it():
    times, volts = waveform(loop.pwl_text([(0.0, "0"), (0.5e-9, "0"), (0.52e-9, "{vdd}")], guard=True))
    inside = times[(times > 0.5e-9) & (times < 0.52e-9)]
    assert inside.tolist() == pytest.approx([0.505e-9, 0.51e-9, 0.515e-9])
    assert numpy.interp(0.51e-9, times, volts) == pytest.approx(0.35)
    after = times[times > 0.52e-9] - 0.52e-9
    assert after.tolist() == pytest.approx(list(loop.EDGE_GUARD))
    before = 0.5e-9 - times[(times > 0) & (times < 0.5e-9)]
    assert sorted(before.tolist()) == pytest.approx(list(loop.EDGE_GUARD))


@pytest.mark.parametrize("points", [[], [(0.0, "0"), (0.0, "{vdd}")], [(1e-9, "0"), (0.5e-9, "{vdd}")]])
def test_guard_refuses_points_out_of_order(points):
    with pytest.raises(ValueError):
        loop.guarded(points)


def test_settling_run_takes_free_steps_within_a_quarter_window():
    import settle
    step = settle.settling_step(corner(), 250e6)
    assert isinstance(step, loop.FreeStep)
    assert step == pytest.approx(5e-12) and step.maximum == pytest.approx(6.944e-12, rel=1e-3)
