import sys
from fractions import Fraction
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import sequencer as seq  # noqa: E402
from model.sequencer import Sequencer, State  # noqa: E402


class Oscillator:
    """Whole div4 counts per 32 reference cycles, taken from a table by band."""

    def __init__(self, counts):
        self.counts = counts
        self.phase = Fraction(0)

    def edges(self, band):
        before = int(self.phase)
        self.phase += Fraction(self.counts[band], seq.COUNT_CYCLES)
        return int(self.phase) - before


def run_search(counts, bias_wait=3):
    """Runs to the closed loop; returns the sequencer and the band of each trial in order."""
    sequencer = Sequencer(bias_wait=bias_wait)
    oscillator = Oscillator(counts)
    band = 0
    bands = []
    for _ in range(2000):
        out = sequencer.cycle(oscillator.edges(band), False, False, False, False)
        band = out.band
        if out.state in (State.SEARCH, State.BRACKET):
            bands.append(band)
        if out.loop_en:
            assert len(bands) == seq.SEARCH_CYCLES
            return sequencer, bands[::seq.TRIAL_CYCLES], band
    raise AssertionError("the loop never closed")


def hold(sequencer, cycles, stup=False, stdn=False, top=False, bottom=False):
    return [sequencer.cycle(3, stup, stdn, top, bottom) for _ in range(cycles)]


# BAND SEARCH

def test_search_on_a_linear_table():
    counts = [40 + 2 * band for band in range(64)]  # 96 at band 28
    sequencer, trials, _ = run_search(counts)
    assert trials == [32, 16, 24, 28, 30, 29, 28]
    assert sequencer.band == 28


def test_tie_counts_as_slow():
    # Band 28 counts exactly 96: kept, so the trials go on upward from it.
    counts = [40 + 2 * band for band in range(64)]
    sequencer, trials, _ = run_search(counts)
    assert trials[3:5] == [28, 30]
    assert sequencer.last_count == 96


@pytest.mark.parametrize("target", [1, 17, 40, 62])
def test_search_finds_the_band_below_and_above(target):
    counts = [max(1, 95 + 3 * (band - target)) for band in range(64)]  # 95 at target, 98 above
    sequencer, _, _ = run_search(counts)
    assert sequencer.band == target


def test_bracket_keeps_the_nearer_band():
    # Band 20 counts 93 and band 21 counts 97: the upper band is nearer.
    counts = [93 + 4 * (band - 20) for band in range(64)]
    sequencer, trials, _ = run_search(counts)
    assert trials[-2:] == [21, 20]
    assert sequencer.band == 21

    # The sixth trial kept its bit: band 21 counts 92 and band 22 counts 97.
    counts = [max(1, 92 + 5 * (band - 21)) for band in range(64)]
    sequencer, trials, _ = run_search(counts)
    assert trials[-2:] == [21, 22]
    assert sequencer.band == 22


def test_bracket_tie_keeps_the_lower_band():
    counts = [94 + 4 * (band - 20) for band in range(64)]  # 94 and 98
    sequencer, _, _ = run_search(counts)
    assert sequencer.band == 20


def test_end_bands():
    sequencer, trials, _ = run_search([100 + band for band in range(64)])
    assert sequencer.band == 0 and trials[-1] == 0
    sequencer, trials, _ = run_search([30 + band for band in range(64)])
    assert sequencer.band == 63 and trials[-1] == 63


# TIMING

def test_bias_wait_and_search_length():
    sequencer = Sequencer()
    outs = [sequencer.cycle(3, False, False, False, False) for _ in range(400)]
    assert all(not out.bias_en and out.preset and not out.loop_en for out in outs[:seq.RESET_SYNC_CYCLES])
    fast = [i for i, out in enumerate(outs) if out.bias_fast]
    assert len(fast) == seq.BIAS_WAIT_CYCLES == 75
    assert fast[0] == seq.RESET_SYNC_CYCLES
    search = [i for i, out in enumerate(outs) if out.state in (State.SEARCH, State.BRACKET)]
    assert search[0] == fast[-1] + 1
    assert len(search) == seq.SEARCH_CYCLES == 252
    closed = search[-1] + 1
    out = outs[closed]
    assert out.state == State.LOOP and out.loop_en and out.cal_done and not out.preset
    assert not outs[closed - 1].loop_en and outs[closed - 1].preset
    assert all(out.bias_en for out in outs[seq.RESET_SYNC_CYCLES:])


def test_divider_reset_held_until_the_first_search():
    sequencer = Sequencer()
    outs = [sequencer.cycle(3, False, False, False, False) for _ in range(400)]
    search = next(i for i, out in enumerate(outs) if out.state == State.SEARCH)
    assert all(out.div_rst for out in outs[:search])
    assert outs[search - 1].bias_fast and not outs[search].bias_fast
    assert not any(out.div_rst for out in outs[search:])

    # a relock, a restart and a calibration failure leave the divider running; a reset stops it
    sequencer, _, _ = run_search([100 + b for b in range(64)])
    outs = hold(sequencer, 256, stdn=True, bottom=True)
    outs.append(sequencer.cycle(3, False, False, False, False, restart=True))
    assert outs[-2].cal_fail and outs[-1].state == State.SEARCH and not any(out.div_rst for out in outs)
    sequencer.reset()
    assert sequencer.outputs().div_rst and sequencer.cycle(0, False, False, False, False).div_rst


def test_lock_after_exactly_32_step_free_cycles():
    sequencer, _, _ = run_search([40 + 2 * band for band in range(64)])
    outs = hold(sequencer, 5, stup=True)
    assert not any(out.lock for out in outs)
    outs = hold(sequencer, 31)
    assert not any(out.lock for out in outs)
    outs = hold(sequencer, 1, stdn=True) + hold(sequencer, 31)
    assert not any(out.lock for out in outs)
    assert hold(sequencer, 1)[0].lock
    assert hold(sequencer, 3, stup=True)[-1].lock


# LOSS OF LOCK AND CALIBRATION FAILURE

def test_lol_after_256_held_cycles_and_new_search():
    sequencer, _, _ = run_search([40 + 2 * band for band in range(64)])
    hold(sequencer, 40)
    assert sequencer.lock
    outs = hold(sequencer, 255, stup=True, top=True)
    assert all(out.lock and not out.lol and out.state == State.LOOP for out in outs)
    out = hold(sequencer, 1, stup=True, top=True)[0]
    assert out.lol and not out.lock and not out.cal_fail
    assert out.state == State.SEARCH and out.preset and not out.loop_en and out.band == 32


def test_rail_count_restarts_when_the_request_stops():
    sequencer, _, _ = run_search([40 + 2 * band for band in range(64)])
    hold(sequencer, 200, stdn=True, bottom=True)
    hold(sequencer, 1, bottom=True)
    outs = hold(sequencer, 255, stdn=True, bottom=True)
    assert not any(out.lol for out in outs)
    assert hold(sequencer, 1, stdn=True, bottom=True)[0].lol


def test_relock_disabled_keeps_the_loop_closed():
    sequencer, _, _ = run_search([40 + 2 * band for band in range(64)])
    sequencer.relock = False
    out = hold(sequencer, 256, stup=True, top=True)[-1]
    assert out.lol and not out.cal_fail and out.state == State.LOOP and out.loop_en and out.band == 28


@pytest.mark.parametrize("counts, band, flags, fails", [
    ([100 + b for b in range(64)], 0, {"stdn": True, "bottom": True}, True),
    ([100 + b for b in range(64)], 0, {"stup": True, "top": True}, False),
    ([30 + b for b in range(64)], 63, {"stup": True, "top": True}, True),
    ([30 + b for b in range(64)], 63, {"stdn": True, "bottom": True}, False),
    ([40 + 2 * b for b in range(64)], 28, {"stdn": True, "bottom": True}, False),
])
def test_cal_fail_only_at_the_outward_rail_of_an_end_band(counts, band, flags, fails):
    sequencer, _, _ = run_search(counts)
    assert sequencer.band == band
    out = hold(sequencer, 256, **flags)[-1]
    assert out.lol and not out.lock
    assert out.cal_fail == fails
    if fails:
        assert out.state == State.FAIL and out.loop_en and not out.preset and out.band == band
        later = hold(sequencer, 2000, **flags)
        assert all(o.state == State.FAIL and o.loop_en and o.band == band for o in later)
    else:
        assert out.state == State.SEARCH and out.preset


def test_restart_clears_the_sticky_flags():
    sequencer, _, _ = run_search([100 + b for b in range(64)])
    hold(sequencer, 256, stdn=True, bottom=True)
    assert sequencer.cal_fail
    out = sequencer.cycle(3, False, False, False, False, restart=True)
    assert out.state == State.SEARCH and not out.cal_fail and not out.lol and out.preset


# INPUTS

@pytest.mark.parametrize("edges", [-1, 2.5, None, "3"])
def test_garbled_edge_count_fails(edges):
    with pytest.raises((ValueError, TypeError)):
        Sequencer().cycle(edges, False, False, False, False)
