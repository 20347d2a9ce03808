import copy
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import loop, sequencer, startup  # noqa: E402
from model.tuning import TuningTable  # noqa: E402

CASES = ROOT / "tests" / "cases"

sys.path.insert(1, str(ROOT / "benches"))

import blocks  # noqa: E402
import model_bench as bench  # noqa: E402


def parameters(**change):
    values = dict(fref=250e6, kp=0.25, rc_s=1.6e-9, step_ui=0.042)
    values.update(change)
    return loop.LoopParameters(**values)


def no_integral(**change):
    return parameters(window_ui=1e9, **change)


def bandwidth_without_spreading(kp, fref):
    # With a = 0, |H|^2 = Kp^2 / (1 - 2 (1 - Kp) cos w + (1 - Kp)^2); set it to 1/2.
    cosine = (1 + (1 - kp) ** 2 - 2 * kp ** 2) / (2 * (1 - kp))
    return math.acos(cosine) / (2 * math.pi) * fref


# PARAMETERS

def test_pole_follows_rh_cp():
    assert parameters(rc_s=4e-9).pole == pytest.approx(math.exp(-1))
    assert parameters(rc_s=0).pole == 0


def test_parameters_must_be_named():
    with pytest.raises(TypeError):
        loop.LoopParameters(250e6, 0.25, 1.6e-9, 0.042)


@pytest.mark.parametrize("change", [{"kp": 0}, {"kp": -0.25}, {"fref": 0}, {"rc_s": -1e-9}, {"lock_code": 33}])
def test_bad_parameters_fail(change):
    with pytest.raises(ValueError):
        parameters(**change)


# SMALL SIGNAL

def test_h_at_half_the_reference():
    # z^-1 = -1 and a = 0: H = -Kp / (2 - Kp).
    value = loop.closed_loop(parameters(rc_s=0), [125e6])[0]
    assert value.real == pytest.approx(-0.25 / 1.75)
    assert value.imag == pytest.approx(0, abs=1e-12)


def test_h_is_one_at_low_frequency():
    assert abs(loop.closed_loop(parameters(), [1.0])[0]) == pytest.approx(1, abs=1e-6)


@pytest.mark.parametrize("kp, fref", [(0.25, 250e6), (0.25, 375e6), (0.5, 250e6)])
def test_bandwidth_without_spreading(kp, fref):
    found = loop.bandwidth_hz(parameters(kp=kp, fref=fref, rc_s=0))
    assert found == pytest.approx(bandwidth_without_spreading(kp, fref), rel=1e-4)


def test_bandwidth_catches_a_factor_of_two_in_kp():
    assert bandwidth_without_spreading(0.25, 250e6) == pytest.approx(11.526e6, rel=1e-3)
    assert loop.bandwidth_hz(parameters(kp=0.125, rc_s=0)) < 0.6 * 11.526e6
    assert loop.bandwidth_hz(parameters(kp=0.5, rc_s=0)) > 1.8 * 11.526e6


def test_bandwidth_small_gain_limit():
    # Kp << 1: a first-order loop of Kp fref / (2 pi), whatever the spreading.
    found = loop.bandwidth_hz(parameters(kp=0.004, rc_s=2e-9))
    assert found == pytest.approx(0.004 * 250e6 / (2 * math.pi), rel=0.01)


def test_spreading_moves_the_bandwidth_a_little():
    sharp = loop.bandwidth_hz(parameters(rc_s=0))
    spread = loop.bandwidth_hz(parameters(rc_s=2.3e-9, fref=375e6)) / 1.5
    assert sharp < spread < 1.15 * sharp


def test_peaking():
    assert loop.peaking_db(parameters(rc_s=0)) == 0
    # a = 0, Kp = 1.5: H(-1) = -1.5 / 0.5, so 9.54 dB at half the reference.
    assert loop.peaking_db(parameters(kp=1.5, rc_s=0)) == pytest.approx(20 * math.log10(3), rel=1e-4)


def test_no_bandwidth_is_an_error():
    with pytest.raises(ValueError):
        loop.bandwidth_hz(parameters(kp=1.0, rc_s=0))


# TIME DOMAIN

def test_phase_step_decays_by_one_less_kp():
    errors = loop.phase_step(no_integral(rc_s=0), 0.5, 10)
    assert errors == pytest.approx(0.5 * 0.75 ** np.arange(10))


def test_phase_step_with_spreading():
    # The first cycle moves by Kp (1 - a) of the step, the second by Kp (1 - a) of what is left plus a of the first kick.
    p = no_integral(rc_s=4e-9)
    a = math.exp(-1)
    errors = loop.phase_step(p, 0.5, 3)
    first = 0.5 - 0.25 * (1 - a) * 0.5
    assert errors[1] == pytest.approx(first)
    assert errors[2] == pytest.approx(first - 0.25 * (1 - a) * (a * 0.5 + first))


def test_phase_step_sign_follows_the_error():
    assert loop.phase_step(no_integral(), -0.5, 3)[1] > -0.5
    assert loop.phase_step(no_integral(), 0.5, 3)[1] < 0.5


def test_code_offset_sets_the_static_error():
    # Fast by two steps a cycle: the proportional path holds it at -2 step / Kp.
    errors = loop.phase_step(no_integral(), 0.0, 200, code_offset=2)
    assert errors[-1] == pytest.approx(-2 * 0.042 / 0.25, rel=1e-6)


def test_steps_go_toward_the_error():
    p = parameters(kp=0.01)
    _, codes = loop.trajectory(p, 0.5, 20)
    assert codes[-1] > p.lock_code
    _, codes = loop.trajectory(p, -0.5, 20)
    assert codes[-1] < p.lock_code


def test_no_step_inside_the_window():
    _, codes = loop.trajectory(parameters(), 0.12, 100)
    assert np.all(codes == 16)
    _, codes = loop.trajectory(parameters(), -0.12, 100)
    assert np.all(codes == 16)


@pytest.mark.parametrize("slot_phase, latency", [(0, 1), (3, 1), (5, 0), (7, 2)])
def test_steps_only_in_slots(slot_phase, latency):
    # A tiny Kp leaves the error outside the window, so every slot steps.
    p = parameters(kp=0.001, latency=latency)
    _, codes = loop.trajectory(p, 3.0, 40, slot_phase=slot_phase)
    moved = np.nonzero(np.diff(codes))[0] + 1
    assert moved.size >= 4
    assert set(moved % 8) == {(slot_phase + latency + 1) % 8}


def test_code_stays_between_the_rails():
    # No frequency effect of a step, so the error stays out and the code runs into a rail.
    _, codes = loop.trajectory(parameters(kp=0.001, step_ui=0), 6.0, 400)
    assert codes.max() == 32
    _, codes = loop.trajectory(parameters(kp=0.001, step_ui=0), -6.0, 400)
    assert codes.min() == 0


def test_integral_path_settles_a_frequency_offset():
    errors, codes = loop.trajectory(parameters(), 0.5, 200, code_offset=3)
    assert codes[-1] == 16
    assert abs(errors[-1]) < 0.125


# TUNING TABLE

def synthetic_points(bottom=2.45e9, band_step=0.022, fine=0.08):
    return {(band, code): bottom * (1 + band_step) ** band * (1 + fine * code / 32)
            for band in range(64) for code in (0, 16, 32)}


def test_table_interpolates_over_codes():
    table = TuningTable({**synthetic_points(), (5, 16): 2.85e9})
    low, high = table.frequency(5, 0), table.frequency(5, 32)
    assert table.frequency(5, 8) == pytest.approx((low + 2.85e9) / 2)
    assert table.frequency(5, 24) == pytest.approx((2.85e9 + high) / 2)
    assert table.lock_code(5, (low + 2.85e9) / 2) == pytest.approx(8)


def test_table_step():
    table = TuningTable(synthetic_points(fine=0.064))
    # 6.4% over 32 codes is 0.2% a code, so 0.024 UI a reference cycle.
    assert table.step_ui(10, 16) == pytest.approx(12 * 0.064 / 32 / (1 + 0.064 * 16 / 32))
    assert table.band_step(10) == pytest.approx(0.022)


def test_table_without_a_point_fails():
    points = synthetic_points()
    del points[63, 32]
    with pytest.raises(ValueError, match="band 63"):
        TuningTable(points).frequency(63, 20)
    for code in (0, 16):
        del points[63, code]
    with pytest.raises(ValueError, match="band 63"):
        TuningTable(points)


def test_table_that_falls_with_code_fails():
    with pytest.raises(ValueError, match="does not rise"):
        TuningTable({**synthetic_points(), (7, 32): 1e9})


def test_table_with_the_preset_code_alone():
    points = {point: value for point, value in synthetic_points().items() if point[1] == 16 or point[0] == 9}
    table = TuningTable(points)
    assert table.frequency(3, 16) == points[3, 16]
    assert table.frequency(9, 8) == pytest.approx((points[9, 0] + points[9, 16]) / 2)
    with pytest.raises(ValueError, match="band 3"):
        table.frequency(3, 17)
    with pytest.raises(ValueError, match="band 4"):
        table.lock_code(4, 3e9)


def test_table_copies_share_it_and_repeat_its_answers():
    table = TuningTable(synthetic_points())
    assert copy.deepcopy(table) is table
    first = table.frequency(5, 7)
    assert table.frequency(5, 7) == first == pytest.approx(np.interp(7, [0, 16], [table.frequency(5, 0), table.frequency(5, 16)]))
    with pytest.raises(ValueError, match="band 3"):
        TuningTable({point: value for point, value in synthetic_points().items() if point[1] == 16}).frequency(3, 7)


def test_table_with_a_garbled_frequency_fails():
    with pytest.raises(ValueError):
        TuningTable({**synthetic_points(), (3, 0): float("nan")})


# BENCH PARSING

def test_rh_cp_from_the_netlist():
    netlist = (CASES / "pump_netlist.sp").read_text()
    assert bench.pump_rc(netlist, 1.0, 1.0) == pytest.approx(1.605e-9)
    assert bench.pump_rc(netlist, 1.2, 1.2) == pytest.approx(1.605e-9 * 1.44)
    assert bench.pump_rc(netlist, 0.8, 1.2) == pytest.approx(1.605e-9 * 0.96)


@pytest.mark.parametrize("word, value", [("1.5p", 1.5e-12), ("1.07k", 1070), ("2meg", 2e6), ("3", 3), ("1e-9", 1e-9),
                                         ("10fF", 10e-15)])
def test_spice_numbers(word, value):
    assert bench.spice_number(word) == pytest.approx(value)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("Rh vcp", "Rx vcp"),
    lambda text: text.replace("{1.5p*cscale}", "{1.5p*lscale}"),
    lambda text: text.replace("{1.07k*rscale}", "{1.07k*rscale"),
    lambda text: text.replace("{1.07k*rscale}", ""),
    lambda text: text.replace(".ends chargepump", ""),
    lambda text: text.replace("chargepump up", "pump up"),
    lambda text: text + "\n.subckt chargepump a b\nRh a b 1k\nCp a b 1p\n.ends\n",
    lambda text: "",
])
def test_garbled_netlist_fails(edit):
    with pytest.raises(ValueError):
        bench.pump_rc(edit((CASES / "pump_netlist.sp").read_text()), 1.0, 1.0)


# START-UP

def test_search_picks_the_nearer_band():
    table = TuningTable(synthetic_points())
    for band in (8, 40):
        fref = table.frequency(band, 16) * 0.998 / 12
        run = startup.run_to_loop(table, 0.25, 1.6e-9, fref)
        assert run.out.band == band
        assert run.out.loop_en and not run.out.lock


def test_search_residual():
    # Half a band step plus one count of 96 at most, wherever the target falls.
    table = TuningTable(synthetic_points())
    for fref in np.linspace(250e6, 255.5e6, 23):
        band = startup.run_to_loop(table, 0.25, 1.6e-9, fref).out.band
        assert abs(table.frequency(band, 16) / (12 * fref) - 1) <= 0.011 + 1 / 96


def test_lock_time_counts_the_search():
    table = TuningTable(synthetic_points())
    result = startup.start_up(table, 0.25, 1.6e-9, 250e6)
    wait = sequencer.BIAS_WAIT_CYCLES + sequencer.SEARCH_CYCLES
    assert result.closed_cycle >= wait
    assert result.lock_cycle - result.closed_cycle >= sequencer.LOCK_CYCLES
    assert result.lock_s == pytest.approx(result.lock_cycle * 4e-9)
    assert not result.cal_fail


def test_lock_needs_the_integral_path():
    # Storage steps with no effect leave the frequency error to the proportional path:
    # the error stays outside the window, so the flag never rises.
    table = TuningTable(synthetic_points(band_step=0.05, fine=1e-6))
    result = startup.worst_lock(table, 0.25, 1.6e-9, [245e6, 250e6], start_errors_ui=[-0.5], slot_phases=[0],
                                div4_phases=[0.0])
    assert result.lock_cycle is None and result.lock_s == math.inf


def test_reference_above_the_range_fails_calibration():
    table = TuningTable(synthetic_points())
    top = table.frequency(63, 32)
    result = startup.start_up(table, 0.25, 1.6e-9, top / 12 * 1.1)
    assert result.cal_fail and result.lock_cycle is None and result.band == 63


def curved_ring(band, code):
    return float(np.interp(band, [0, 32, 63], [2.2e9, 4.0e9, 5.2e9])) * (1 + 0.08 * (code - 16) / 32)


def test_bench_table_measures_what_the_searches_read(monkeypatch):
    asked, names = [], []

    def measure(corner, points, name, estimates=None):
        asked.extend(points)
        names.append(name)
        return {point: curved_ring(*point) for point in points}

    monkeypatch.setattr(bench, "measure_points", measure)
    table, measured = bench.measure_table(None)
    assert measured == set(asked) and len(asked) == len(set(asked)) and len(asked) < 48
    assert names[0] == "model_seed" and len(names) <= 1 + bench.ROUNDS
    for fref in bench.REFERENCES:
        band, code = bench.lock_point(table, fref)
        assert abs(table.frequency(band, code) / (12 * fref) - 1) < 0.003
    table.asked.clear()
    settled = {bench.search_band(table, sweep, phase) for fref in bench.REFERENCES
               for sweep in bench.lock_sweep(table, fref) for phase in startup.DIV4_PHASES}
    assert {(band, 16) for band in table.asked} <= measured
    assert {(band, code) for band in settled for code in (0, 32)} <= measured
    assert 0 in table.asked and 32 in table.asked
    for band in table.asked:
        assert table.frequency(band, 16) == curved_ring(band, 16)


def test_bench_table_gives_up_after_its_rounds(monkeypatch):
    rounds = []

    def measure(corner, points, name, estimates=None):
        rounds.append(name)
        return {point: curved_ring(*point) for point in points if name == "model_seed"}

    monkeypatch.setattr(bench, "measure_points", measure)
    with pytest.raises(RuntimeError, match="rounds"):
        bench.measure_table(None)
    assert len(rounds) == 1 + bench.ROUNDS


def test_bench_kp_is_one_half_ui_lead_kick_at_each_lock_point(monkeypatch):
    calls = []

    def measure(corner, band, code, frequency, kicks, name=None):
        calls.append((band, code, frequency, kicks))
        return 0.2 + band / 1000, [0.2 + band / 1000]

    monkeypatch.setattr(bench.kick, "measure_kp", measure)
    table = TuningTable(synthetic_points())
    assert bench.measure_kp(None, table, [(7, 15), (38, 15)]) == pytest.approx([0.207, 0.238])
    assert calls == [(7, 15, table.frequency(7, 15), (0.5,)), (38, 15, table.frequency(38, 15), (0.5,))]


def test_estimate_follows_the_seed_curve_and_near_neighbours():
    def ring(band):
        return 2e9 + 1e8 * band - 1e6 * band ** 2

    found = {(band, 16): ring(band) for band in (0, 16, 32, 48)}
    found.update({(20, 16): 3.5e9, (23, 16): 3.8e9, (40, 0): 4.5e9, (40, 32): 4.9e9})
    points = bench.table_points(found)
    assert points[8, 16] == pytest.approx(2.736e9, rel=1e-9)
    assert points[21, 16] == pytest.approx(3.6e9, rel=1e-9)
    assert points[25, 16] == pytest.approx(ring(25), rel=1e-9)
    assert points[56, 16] == pytest.approx(4.464e9, rel=1e-9)
    assert (40, 16) not in points and points[40, 0] == 4.5e9
    assert all(points[point] == value for point, value in found.items())
    assert {band for band, _ in points} == set(range(64))


def test_estimate_needs_every_seed_band():
    found = {(band, 16): 3e9 + band * 1e7 for band in (0, 16, 32, 48)}
    del found[32, 16]
    with pytest.raises(ValueError, match=r"\[32\]"):
        bench.table_points(found)


def test_deck_path_goes_up_the_bands_and_fills_single_gaps():
    path = bench.deck_path({(6, 0), (7, 0), (4, 16), (6, 16), (9, 16), (6, 32), (7, 32)})
    assert path == [(4, 16), (5, 0), (6, 0), (6, 16), (6, 32), (7, 0), (7, 32), (8, 16), (9, 16)]
    assert len(blocks.tuning_schedule(path)) == len(path)
    assert bench.deck_path({(3, 16), (9, 16)}) == [(3, 16), (9, 16)]
    assert len(blocks.tuning_schedule(bench.deck_path({(3, 16), (9, 16)}))) == 2 + blocks.TUNING_WARM_UP


def test_fastest_estimate_adds_the_code_rise_above_the_preset():
    estimates = {(10, 16): 3.0e9, (12, 16): 3.2e9, (20, 0): 3.5e9, (20, 32): 4.0e9}
    margin = blocks.PREDICTION_MARGIN
    assert bench.fastest_estimate([(10, 0), (12, 16)], estimates) == pytest.approx(3.2e9 * margin)
    assert bench.fastest_estimate([(12, 32)], estimates) == pytest.approx(3.2e9 * blocks.CODE_RISE * margin)
    assert bench.fastest_estimate([(20, 16)], estimates) == pytest.approx(4.0e9 * margin)