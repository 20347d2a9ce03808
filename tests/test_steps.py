import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import blocks  # noqa: E402
import kick  # noqa: E402
import loop  # noqa: E402


def corner(name="tt", fref=375e6):
    return blocks.Corner(name, 0.7, Path("header.spice"), Path("cells.spice"), Path("."), fref)


# RING STEPS

def test_ring_step_follows_fifty_steps_a_cycle():
    assert blocks.ring_step(corner(), 4.5e9) == pytest.approx(4.444e-12, rel=1e-3)
    assert blocks.ring_step(corner(), 9e9) == pytest.approx(2.222e-12, rel=1e-3)


def test_ring_step_keeps_under_the_stall_limit():
    assert blocks.ring_step(corner(), 3.0e9) == pytest.approx(4.444e-12, rel=1e-3)
    assert blocks.ring_step(corner("ff"), 4.5e9) == pytest.approx(2.5e-12)
    assert blocks.ring_step(corner("ss"), 3.0e9) == pytest.approx(4e-12)


@pytest.mark.parametrize("frequency", [0.0, -3e9, float("nan")])
def test_ring_step_refuses_a_missing_frequency(frequency):
    with pytest.raises(ValueError):
        blocks.ring_step(corner(), frequency)


def test_ring_step_leaves_the_reference_period_off_its_grid():
    for fref in (250e6, 375e6):
        steps = 0.5 / fref / loop.transistor_step(corner(), fref)
        assert 0.1 < steps % 1 < 0.9


def test_closed_loop_and_fit_steps_take_the_output_frequency():
    assert loop.transistor_step(corner(), 375e6) == pytest.approx(4.444e-12, rel=1e-3)
    assert loop.fit_step(corner(fref=375e6)) == pytest.approx(4.444e-12, rel=1e-3)
    assert loop.transistor_step(corner(), 250e6) == pytest.approx(4.444e-12, rel=1e-3)


def test_kick_step_at_a_lock_point_and_for_a_sweep():
    assert kick.step(corner(), 4.5e9) == pytest.approx(4.444e-12, rel=1e-3)
    assert kick.step(corner()) == blocks.TUNING_STEP["tt"]


def test_kick_deck_at_a_lock_point_takes_the_ring_step():
    deck, *_ = kick.kick_deck(corner(), [kick.Segment(7, 15, (0.5,))], 4.5e9, "kick", lock_point=True)
    assert "tran 4.44e-12 " in deck
    deck, *_ = kick.kick_deck(corner(), [kick.Segment(7, 15, (0.5,))], 4.5e9, "kick")
    assert "tran 3e-12 " in deck
