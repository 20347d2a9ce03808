import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import powerup  # noqa: E402

VDD = 0.7
EXPECTED = 2.45e9
STEP = 5e-12
RELEASE = powerup.release_time("tt")
BAND_ZERO = {"tt": 2.4516e9, "ss": 2.3361e9, "ff": 2.6761e9}  # band 0 at code 16, CI 5273c85


def run(frequency=EXPECTED, divide=12, code=16.0, lost_at=None, stop_at=None):
    """Waves of a power-up run: the ring on from the end of the ramp, the divider from the release."""
    stop = stop_at or powerup.stop_time("tt", EXPECTED)
    time = numpy.arange(0, stop + STEP / 2, STEP)
    running = time >= powerup.RAMP
    lane = numpy.where(running, VDD * (numpy.sin(2 * numpy.pi * frequency * time) > 0), 0.0)
    period = 1 / frequency
    edges = numpy.arange(numpy.ceil(RELEASE / period), stop / period) * period
    feedback = numpy.zeros(time.size)
    for edge in edges[2::divide] + period / 4:
        feedback[(time >= edge) & (time < edge + period / 2)] = VDD
    codes = numpy.full(time.size, code)
    if lost_at is not None:
        codes[time >= lost_at] = code - 1
    return {"time": time, "v(vdd)": numpy.full(time.size, VDD), "v(lane0)": lane, "v(xdut.clk)": lane, "v(fb)": feedback,
            "v(xdut.vring)": numpy.full(time.size, 0.38), "v(xdut.iref)": numpy.full(time.size, 0.3), "code": codes}


def write(path, waves, drop=None):
    names = [name for name in waves if name != "time" and name != drop]
    rows = numpy.column_stack([waves["time"]] + [waves[name] for name in names])
    path.write_text(" ".join(["time"] + names) + "\n" + "\n".join(" ".join(f"{value:.9g}" for value in row) for row in rows) + "\n")


# TIMING

def test_run_holds_the_divided_edges_at_the_slowest_accepted_frequency():
    for corner, expected in BAND_ZERO.items():
        slowest = expected * (1 - powerup.TOLERANCE)
        cycles = (powerup.stop_time(corner, expected) - powerup.release_time(corner)) * slowest
        assert cycles == pytest.approx(powerup.FIRST_EDGE + (powerup.DIVIDED_EDGES - 1) * 12 + powerup.MARGIN_CYCLES)


def test_step_keeps_fifty_steps_in_the_fastest_accepted_cycle():
    for expected in BAND_ZERO.values():
        fastest = expected * (1 + powerup.TOLERANCE)
        assert 50 <= 1 / (fastest * powerup.step(expected)) < 51


def test_deck_has_no_initial_condition_but_the_supply():
    corner = powerup.blocks.Corner("tt", VDD, Path("header.sp"), Path("netlist.sp"), Path("."), None)
    text = powerup.deck(corner, EXPECTED).lower()
    assert ".ic" not in text and ".nodeset" not in text and " uic" not in text
    assert "vdd vdd 0 pwl(0 0 2e-08 {vdd})" in text
    assert "vloop_en loop_en 0 0" in text


def test_deck_loads_the_lanes_outside_the_ip_and_reads_fb_at_its_pin():
    corner = powerup.blocks.Corner("tt", VDD, Path("header.sp"), Path("netlist.sp"), Path("."), None)
    text = powerup.deck(corner, EXPECTED)
    lines = text.splitlines()
    nets = next(line for line in lines if line.startswith("xdut ")).split()[1:-1]
    assert nets[nets.index("div4") + 1] == "fb"
    assert [line for line in lines if line.startswith("Clane")] == powerup.blocks.lane_loads()
    assert "v(fb)" in text and "xdut.fb" not in text


# CHECKS

def test_a_clean_start_passes_every_check():
    failures, figures = powerup.checks(run(), VDD, EXPECTED, RELEASE)
    assert failures == 0
    assert figures["divide_min"] == figures["divide_max"] == 12
    assert figures["fb_edges"] >= powerup.DIVIDED_EDGES
    assert figures["f_ghz"] == pytest.approx(EXPECTED / 1e9, rel=1e-3)
    assert figures["code_min"] == figures["code_max"] == 16


def test_a_stuck_ring_is_a_failure():
    waves = run()
    waves["v(lane0)"] = numpy.full(waves["time"].size, VDD)
    waves["v(xdut.clk)"] = waves["v(lane0)"]
    waves["v(fb)"] = numpy.zeros(waves["time"].size)
    failures, figures = powerup.checks(waves, VDD, EXPECTED, RELEASE)
    assert figures["ring_failures"] == 1 and figures["divider_failures"] == 1
    assert failures == 2 and "f_ghz" not in figures


def test_a_ring_off_its_band_is_a_failure():
    failures, figures = powerup.checks(run(frequency=EXPECTED * 1.08), VDD, EXPECTED, RELEASE)
    assert failures == 1 and figures["ring_failures"] == 1


def test_a_ring_short_of_full_swing_is_a_failure():
    waves = run()
    waves["v(lane0)"] = 0.2 + 0.3 * waves["v(lane0)"] / VDD
    failures, figures = powerup.checks(waves, VDD, EXPECTED, RELEASE)
    assert failures == 1 and figures["ring_failures"] == 1


def test_a_wrong_divide_count_is_a_failure():
    failures, figures = powerup.checks(run(divide=11), VDD, EXPECTED, RELEASE)
    assert failures == 1 and figures["divider_failures"] == 1
    assert figures["divide_min"] == figures["divide_max"] == 11


def test_too_few_feedback_edges_are_a_failure():
    waves = run()
    late = waves["time"] > RELEASE + 20 / EXPECTED
    waves["v(fb)"][late] = 0.0
    failures, figures = powerup.checks(waves, VDD, EXPECTED, RELEASE)
    assert failures == 1 and figures["fb_edges"] == 2


def test_a_lost_preset_is_a_failure():
    failures, figures = powerup.checks(run(lost_at=RELEASE + 1e-9), VDD, EXPECTED, RELEASE)
    assert failures == 1 and figures["bank_failures"] == 1 and figures["code_min"] == 15


def test_a_wrong_preset_is_a_failure():
    failures, figures = powerup.checks(run(code=17.0), VDD, EXPECTED, RELEASE)
    assert failures == 1 and figures["bank_failures"] == 1


def test_three_faults_count_three_failures():
    waves = run(divide=11, lost_at=powerup.RAMP + 1e-9, frequency=EXPECTED * 0.9)
    failures, _ = powerup.checks(waves, VDD, EXPECTED, RELEASE)
    assert failures == 3


# MISSING MEASUREMENTS

def test_a_missing_vector_is_an_error(tmp_path):
    write(tmp_path / "powerup.txt", run(), drop="code")
    with pytest.raises(ValueError):
        powerup.read_waves(tmp_path / "powerup.txt", powerup.stop_time("tt", EXPECTED))


def test_a_short_run_is_an_error(tmp_path):
    write(tmp_path / "powerup.txt", run(stop_at=RELEASE + 2e-9))
    with pytest.raises(RuntimeError):
        powerup.read_waves(tmp_path / "powerup.txt", powerup.stop_time("tt", EXPECTED))


def test_a_missing_file_is_an_error(tmp_path):
    with pytest.raises(ValueError):
        powerup.read_waves(tmp_path / "powerup.txt", powerup.stop_time("tt", EXPECTED))


def test_a_full_run_reads_back(tmp_path):
    write(tmp_path / "powerup.txt", run())
    waves = powerup.read_waves(tmp_path / "powerup.txt", powerup.stop_time("tt", EXPECTED))
    assert powerup.checks(waves, VDD, EXPECTED, RELEASE)[0] == 0
