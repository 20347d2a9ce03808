import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import blocks  # noqa: E402
import tuning  # noqa: E402

TOP_FREQUENCY = {"tt": 6.181e9, "ss": 5.1256e9, "ff": 7.4998e9}  # band 63, code 32, sim tuning at 46d22ee (tt in CI 8e7f4ae)


# STEP RULE

@pytest.mark.parametrize("name", sorted(blocks.TUNING_STEP))
def test_deck_step_is_the_corner_step(name):
    corner = blocks.Corner(name, 0.7, Path("header.spice"), Path("cells.spice"), Path("."), None)
    deck = blocks.tuning_deck(corner, [(0, 0), (1, 0)])
    assert tuning.deck_step(deck) == pytest.approx(blocks.TUNING_STEP[name])


def test_deck_step_fails_without_a_tran_line():
    with pytest.raises(RuntimeError, match="no tran line"):
        tuning.deck_step("* deck\n.end\n")


def test_steps_per_cycle_min_takes_the_fastest_point():
    assert tuning.steps_per_cycle_min([2.2228e9, 4.8996e9, 3.0e9], 4e-12) == pytest.approx(51.02, abs=0.01)


@pytest.mark.parametrize("name", sorted(TOP_FREQUENCY))
def test_corner_step_keeps_the_rule_at_the_top_band(name):
    step = blocks.TUNING_STEP[name]
    tuning.check_steps(tuning.steps_per_cycle_min([TOP_FREQUENCY[name]], step), step)


@pytest.mark.parametrize("name", sorted(TOP_FREQUENCY))
def test_bench_step_keeps_the_rule_at_the_top_band(name):
    step = tuning.STEP[name]
    tuning.check_steps(tuning.steps_per_cycle_min([TOP_FREQUENCY[name]], step), step)


def test_top_step_is_the_corner_step_with_its_own_passives():
    assert tuning.top_step("ss", 1.2) == tuning.STEP["ss"]
    assert tuning.top_step("ff", 1.2) == tuning.STEP["ff"]


def test_top_step_at_small_passives_keeps_the_rule_at_their_top_band():
    step = tuning.top_step("ss", 0.8)
    assert step < tuning.STEP["ss"]
    tuning.check_steps(tuning.steps_per_cycle_min([6.6593e9], step), step)
    with pytest.raises(RuntimeError, match="under the 50"):
        tuning.check_steps(tuning.steps_per_cycle_min([6.6593e9], tuning.STEP["ss"]), tuning.STEP["ss"])


def test_top_step_fails_for_an_unknown_corner():
    with pytest.raises(KeyError):
        tuning.top_step("sf", 1.0)


def test_deck_takes_a_given_step():
    corner = blocks.Corner("ss", 0.665, Path("header.spice"), Path("cells.spice"), Path("."), None)
    deck = blocks.tuning_deck(corner, [(0, 0), (1, 0)], tuning.STEP["ss"])
    assert tuning.deck_step(deck) == pytest.approx(tuning.STEP["ss"])


def test_check_steps_passes_at_the_rule():
    tuning.check_steps(50.0, 4e-12)


def test_check_steps_fails_under_the_rule():
    fewest = tuning.steps_per_cycle_min([5.7504e9], 4e-12)
    with pytest.raises(RuntimeError, match="under the 50"):
        tuning.check_steps(fewest, 4e-12)


# STEPS BY CHUNK

def test_top_chunk_runs_first():
    chunks = tuning.split(tuning.sweep(), tuning.CHUNKS)
    order = tuning.run_order(chunks)
    assert (blocks.BANDS - 1, blocks.CODES) in chunks[order[0]]
    assert order[1:] == sorted(order[1:])


def test_chunk_fastest_needs_a_measurement_above_or_beside():
    assert tuning.chunk_fastest([(10, 0)], {}) is None
    assert tuning.chunk_fastest([(10, 32)], {(9, 32): 4e9}) is None


def test_chunk_fastest_takes_the_lowest_bound_above():
    measured = {(40, 32): 5.0e9, (50, 32): 5.5e9}
    assert tuning.chunk_fastest([(30, 0), (40, 0)], measured) == pytest.approx(5.0e9 * blocks.PREDICTION_MARGIN)


def test_chunk_fastest_scales_code_zero_by_the_largest_measured_ratio():
    measured = {(10, 0): 3.0e9, (10, 32): 3.4e9, (20, 0): 3.6e9, (20, 32): 4.0e9, (63, 32): 6.0e9}
    expected = 6.0e9 * 0.9 * blocks.PREDICTION_MARGIN
    assert tuning.chunk_fastest([(63, 0)], measured) == pytest.approx(expected)


# LOCK POINTS

def band_tuning(bottom, step, fine):
    """Every band at codes 0 and 32, each band's code 0 a factor step above the last and code 32 a factor fine above it."""
    points = {}
    for band in range(blocks.BANDS):
        low = bottom * step ** band
        points[band, 0] = blocks.Tuning(low, 0.38, 1e-3, 0.5e-6)
        points[band, blocks.CODES] = blocks.Tuning(low * fine, 0.40, 1e-3, 0.5e-6)
    return points


FINS = (704, 4)


def test_lock_points_name_band_and_code_inside_the_range():
    lines = tuning_lines(band_tuning(2.3e9, 1.028, 1.10))
    assert [line.split(" = ")[0] for line in lines] == [
        "lock_band_3g0", "lock_code_3g0", "vring_3g0", "gamma_3g0", "lock_band_4g5", "lock_code_4g5", "vring_4g5", "gamma_4g5"]
    bands = {line.split(" = ")[0]: int(line.split(" = ")[1]) for line in lines if line.startswith("lock_band")}
    assert 2.3e9 * 1.028 ** bands["lock_band_3g0"] <= 3.0e9 <= 2.3e9 * 1.028 ** bands["lock_band_3g0"] * 1.10
    assert 2.3e9 * 1.028 ** bands["lock_band_4g5"] <= 4.5e9 <= 2.3e9 * 1.028 ** bands["lock_band_4g5"] * 1.10


def tuning_lines(points):
    return tuning.lock_point_lines(points, blocks.band_table(points), FINS)


def test_lock_point_below_band_zero_is_named_and_left_out(capsys):
    lines = tuning_lines(band_tuning(3.24e9, 1.028, 1.10))
    assert not any(line.endswith("_3g0") or "_3g0 " in line for line in lines)
    assert "lock_band_4g5" in lines[0]
    assert "no band reaches the 3.0 GHz lock point" in capsys.readouterr().err


def test_lock_point_above_the_top_band_is_named_and_left_out(capsys):
    lines = tuning_lines(band_tuning(2.0e9, 1.01, 1.10))
    assert [line.split(" = ")[0] for line in lines][:1] == ["lock_band_3g0"]
    assert not any("4g5" in line for line in lines)
    assert "no band reaches the 4.5 GHz lock point" in capsys.readouterr().err
