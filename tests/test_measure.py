import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

SAMPLE = ROOT / "tests" / "cases" / "wrdata_sample.txt"
FOUT = 3.6e9
TREF = 12 / FOUT


# READ_WRDATA

def test_read_sample():
    data = measure.read_wrdata(SAMPLE, ["v(a)", "v(b)"])
    assert set(data) == {"time", "v(a)", "v(b)"}
    assert len(data["time"]) == len(data["v(a)"]) == len(data["v(b)"]) == 91
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(0.527e-9)
    assert data["v(a)"].max() == pytest.approx(0.7)


def test_read_sample_edges():
    # The sample pulse rises at 0.1, 0.3 and 0.5 ns and falls at 0.2 and 0.4 ns, 20 ps ramps.
    data = measure.read_wrdata(SAMPLE, "V(A)")
    time, wave = data["time"], data["V(A)"]
    rising = measure.crossings(time, wave, 0.35, rising=True)
    falling = measure.crossings(time, wave, 0.35, rising=False)
    assert rising == pytest.approx([0.11e-9, 0.31e-9, 0.51e-9], abs=1e-15)
    assert falling == pytest.approx([0.21e-9, 0.41e-9], abs=1e-15)
    assert measure.frequency(time, wave, 0.35, 0, 0.527e-9) == pytest.approx(5e9, rel=1e-6)


def write_garbled(tmp_path, edit):
    lines = SAMPLE.read_text().splitlines()
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [], "empty"),
    (lambda lines: lines[:1], "no data rows"),
    (lambda lines: lines[:5] + [lines[5].rsplit(None, 1)[0]] + lines[6:], "fields"),
    (lambda lines: lines[:5] + [lines[5].replace("0.0000000e+00", "0.0O00000e+00", 1)] + lines[6:],
     "not a number"),
    (lambda lines: lines[:5] + [lines[6], lines[5]] + lines[7:], "time does not increase"),
    (lambda lines: lines[:5] + [lines[5]] + lines[5:], "time does not increase"),
    (lambda lines: [" v(a) time v(b)"] + lines[1:], "first column"),
])
def test_read_garbled(tmp_path, edit, message):
    path = write_garbled(tmp_path, edit)
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(path, ["v(a)"])


def test_read_missing_name():
    with pytest.raises(ValueError, match="v\\(c\\)"):
        measure.read_wrdata(SAMPLE, ["v(a)", "v(c)"])


def test_read_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        measure.read_wrdata(tmp_path / "nofile.txt", ["v(a)"])


# CROSSINGS AND FREQUENCY

def sine(freq, phase=0.0, cycles=20, points=400):
    time = np.linspace(0, cycles / freq, cycles * points + 1)
    return time, np.sin(2 * np.pi * freq * time + phase)


def test_crossings_sine_direction():
    freq, delay = 1e9, 100e-12
    time, wave = sine(freq, phase=-2 * np.pi * freq * delay)
    rising = measure.crossings(time, wave, 0.0, rising=True)
    falling = measure.crossings(time, wave, 0.0, rising=False)
    assert rising[:3] == pytest.approx(delay + np.arange(3) / freq, abs=1e-13)
    assert falling[:3] == pytest.approx(delay + (np.arange(3) + 0.5) / freq, abs=1e-13)


def test_crossings_interpolated_level():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.crossings(time, wave, 0.25) == pytest.approx([0.25])
    assert measure.crossings(time, wave, 0.25, rising=False) == pytest.approx([2.75])


def test_crossings_none():
    time, wave = sine(1e9)
    assert measure.crossings(time, wave, 2.0).size == 0
    assert measure.crossings(time, wave, -2.0, rising=False).size == 0


def test_crossings_length_mismatch():
    with pytest.raises(ValueError, match="equal length"):
        measure.crossings(np.arange(5.0), np.arange(4.0), 0.5)


def test_frequency_sine():
    time, wave = sine(3.6e9, phase=0.3)
    assert measure.frequency(time, wave, 0.0, 0, time[-1]) == pytest.approx(3.6e9, rel=1e-6)


def test_frequency_square_duty():
    # A 25 % duty square would read twice as fast if falling edges were counted.
    freq = 4.5e9
    time = np.linspace(0, 16 / freq, 16 * 64 + 1)
    wave = np.where((time * freq) % 1 < 0.25, 0.7, 0.0)
    assert measure.frequency(time, wave, 0.35, 0, time[-1]) == pytest.approx(freq, rel=1e-2)


def test_frequency_window():
    slow, fast = sine(1e9, cycles=10), sine(2e9, cycles=20)
    time = np.concatenate((slow[0], slow[0][-1] + fast[0][1:]))
    wave = np.concatenate((slow[1], fast[1][1:]))
    assert measure.frequency(time, wave, 0.0, 0, 9.9e-9) == pytest.approx(1e9, rel=1e-6)
    assert measure.frequency(time, wave, 0.0, 10.1e-9, 20e-9) == pytest.approx(2e9, rel=1e-6)


def test_frequency_too_few_crossings():
    time, wave = sine(1e9, cycles=10)
    with pytest.raises(ValueError, match="at least 3"):
        measure.frequency(time, wave, 0.0, 0, 1.5e-9)


def test_whole_periods_sine():
    time, wave = sine(3.6e9, phase=0.3)
    assert measure.frequency_whole_periods(time, wave, 0.0, 0, time[-1]) == pytest.approx(3.6e9, rel=1e-6)


@pytest.mark.parametrize("stop_periods", [1.6, 2.1, 2.6, 7.9])
def test_whole_periods_uneven_duty(stop_periods):
    # 30 % duty: half periods of 0.3 and 0.7. An odd count of them would read off by up to 40 %.
    freq = 2.5e9
    time = np.linspace(0, 10 / freq, 10 * 1000 + 1)
    wave = np.where((time * freq) % 1 < 0.3, 0.7, 0.0)
    found = measure.frequency_whole_periods(time, wave, 0.35, 0.05 / freq, stop_periods / freq)
    assert found == pytest.approx(freq, rel=2e-3)


def test_whole_periods_short_window():
    time, wave = sine(1e9, phase=0.3, cycles=10)
    assert measure.frequency_whole_periods(time, wave, 0.0, 0.1e-9, 1.7e-9) == pytest.approx(1e9, rel=1e-6)
    with pytest.raises(ValueError, match="need at least 3"):
        measure.frequency_whole_periods(time, wave, 0.0, 0.1e-9, 0.9e-9)


def test_whole_periods_flat():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError, match="0 crossings"):
        measure.frequency_whole_periods(time, np.full(101, 0.7), 0.35, 0, 1e-9)


# PHASE ERRORS

def test_phase_errors_lag_and_lead():
    ref = np.arange(8) * TREF
    late = measure.phase_errors_ui(ref, ref + 10e-12, FOUT)
    early = measure.phase_errors_ui(ref, ref - 10e-12, FOUT)
    assert late == pytest.approx(np.full(8, 0.036))
    assert early == pytest.approx(np.full(8, -0.036))


@pytest.mark.parametrize("offsets, expected", [
    ((-20e-12, 50e-12), -20e-12),
    ((-50e-12, 20e-12), 20e-12),
])
def test_phase_errors_nearest(offsets, expected):
    ref = np.arange(4) * TREF
    fb = np.concatenate([ref + offset for offset in offsets])
    assert measure.phase_errors_ui(ref, fb, FOUT) == pytest.approx(np.full(4, expected * FOUT))


def test_phase_errors_reject_far():
    ref = np.arange(4) * TREF
    fb = np.array([5e-12, 3.6 * TREF])
    assert measure.phase_errors_ui(ref, fb, FOUT) == pytest.approx([5e-12 * FOUT])


def test_phase_errors_no_pair():
    ref = np.arange(4) * TREF
    with pytest.raises(ValueError, match="half a reference period"):
        measure.phase_errors_ui(ref, ref + 0.6 * TREF + 20 * TREF, FOUT)
    with pytest.raises(ValueError, match="no feedback"):
        measure.phase_errors_ui(ref, [], FOUT)


@pytest.mark.parametrize("ref, fout, message", [
    ([0.0], FOUT, "at least 2"),
    ([2 * TREF, TREF, 0.0], FOUT, "must increase"),
    ([0.0, TREF], 0.0, "positive"),
])
def test_phase_errors_bad_input(ref, fout, message):
    with pytest.raises(ValueError, match=message):
        measure.phase_errors_ui(ref, [0.0, TREF], fout)


# WORST AND LOCK ERROR

@pytest.mark.parametrize("values, expected", [
    ([0.1, -0.3, 0.2], -0.3),
    ([0.2, -0.3, 0.1], -0.3),
    ([-0.1, 0.3, -0.2], 0.3),
    ([-0.2, 0.3, -0.1], 0.3),
])
def test_worst_abs(values, expected):
    assert measure.worst_abs(np.array(values)) == expected


def test_worst_abs_empty():
    with pytest.raises(ValueError):
        measure.worst_abs([])


@pytest.mark.parametrize("tail, expected", [
    ([0.01, -0.04, 0.02, 0.0], 0.04),
    ([0.0, 0.02, 0.04, -0.01], 0.04),
    ([-0.01, 0.04, -0.02, 0.0], 0.04),
])
def test_lock_error(tail, expected):
    errors = np.array([0.9, -0.5, 0.2] + tail)
    assert measure.lock_error_ui(errors, last=4) == pytest.approx(expected)
    assert measure.lock_error_ui(errors, last=len(errors)) == pytest.approx(0.9)


def test_lock_error_too_short():
    with pytest.raises(ValueError, match="at least 16"):
        measure.lock_error_ui(np.zeros(15))


# POWER

def test_average_power_constant():
    time = np.linspace(0, 10e-9, 11)
    current = np.full(11, -1e-3)  # i(vdd) as ngspice reports it
    assert measure.average_power(time, current, 0.7, 2e-9, 8e-9) == pytest.approx(0.7e-3)
    assert measure.average_power(time, -current, 0.7, 2e-9, 8e-9) == pytest.approx(-0.7e-3)


def test_average_power_ramp_partial_samples():
    time = np.array([0.0, 1e-9, 3e-9, 4e-9])
    current = -np.array([0.0, 1e-3, 3e-3, 4e-3])  # drawn current equals t / 1 us
    power = measure.average_power(time, current, 0.7, 0.5e-9, 3.5e-9)
    assert power == pytest.approx(0.7 * 2e-3)


def test_average_power_bad_window():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError, match="outside"):
        measure.average_power(time, np.ones(11), 0.7, 0, 11e-9)
    with pytest.raises(ValueError, match="empty window"):
        measure.average_power(time, np.ones(11), 0.7, 5e-9, 5e-9)


# BANDS

@pytest.mark.parametrize("bands, expected", [
    ([(3.0e9, 3.4e9), (3.3e9, 3.8e9), (3.7e9, 4.6e9)], 0.1 / 3.7 * 100),
    ([(3.0e9, 3.35e9), (3.3e9, 3.9e9), (3.7e9, 4.6e9)], 0.05 / 3.3 * 100),
    ([(3.0e9, 3.3e9), (3.4e9, 3.9e9), (3.7e9, 4.6e9)], -0.1 / 3.4 * 100),
])
def test_band_overlap(bands, expected):
    assert measure.band_overlap_pct(bands) == pytest.approx(expected)


@pytest.mark.parametrize("bands", [
    [(3.0e9, 3.4e9)],
    [(3.0e9, 3.4e9), (3.8e9, 3.3e9)],
    [(3.0e9, 3.0e9), (3.3e9, 3.8e9)],
    [3.0e9, 3.4e9],
])
def test_band_overlap_bad(bands):
    with pytest.raises(ValueError):
        measure.band_overlap_pct(bands)


def test_tuning_range():
    bands = [(3.1e9, 3.5e9), (2.9e9, 3.9e9), (3.7e9, 4.7e9), (3.9e9, 4.6e9)]
    assert measure.tuning_range(bands) == (2.9e9, 4.7e9)
    with pytest.raises(ValueError):
        measure.tuning_range([(3.5e9, 3.1e9)])


BANDS = [(2.8e9, 3.6e9), (3.2e9, 4.0e9), (3.6e9, 4.8e9)]


@pytest.mark.parametrize("target, expected", [
    (3.3e9, (0, 20)),   # band 0 at 0.625, band 1 at 0.125
    (3.5e9, (1, 12)),   # band 0 at 0.875, band 1 at 0.375
    (3.7e9, (1, 20)),   # band 1 at 0.625, band 2 at 0.083
    (4.3e9, (2, 19)),   # band 2 only
])
def test_pick_band_code_linear(target, expected):
    assert measure.pick_band_code(BANDS, None, target) == expected


def test_pick_band_code_table_and_callable():
    table = np.array([np.linspace(bottom, top, 33) for bottom, top in BANDS])
    table[1, 12] = 3.45e9  # bent curve, code 13 is now the nearest
    table[1, 13] = 3.49e9
    assert measure.pick_band_code(BANDS, table, 3.5e9) == (1, 13)
    assert measure.pick_band_code(BANDS, lambda band, code: table[band, code], 3.5e9) == (1, 13)
    assert measure.linear_code_frequency(BANDS, 2, 16) == pytest.approx(4.2e9)


def test_pick_band_code_outside():
    with pytest.raises(ValueError, match="outside every band"):
        measure.pick_band_code(BANDS, None, 5.0e9)
    with pytest.raises(ValueError, match="code table"):
        measure.pick_band_code(BANDS, np.zeros((3, 32)), 3.5e9)


# CODE STEPS

def test_steps_in_window():
    codes = [3, 9, 14, 16, 17, 16, 16, 16, 16, 16]
    assert measure.steps_in_window(codes, last=5) == 0
    assert measure.steps_in_window(codes, last=6) == 1
    assert measure.steps_in_window(codes[::-1], last=4) == 3
    assert measure.steps_in_window(codes, last=10) == 5


def test_steps_in_window_too_short():
    with pytest.raises(ValueError, match="at least 16"):
        measure.steps_in_window(np.zeros(10, dtype=int))
