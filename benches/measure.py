import math
from pathlib import Path

import numpy as np

CODE_MAX = 32  # storage code at the top of a band


# WAVEFORM FILES

def read_wrdata(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames set.

    Returns a dict of the requested vectors by name, plus "time".
    """
    if isinstance(names, str):
        names = [names]
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read waveform file ({error})") from None

    # header
    numbered = [(number, line) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise ValueError(f"{path}: file is empty")
    header = [name.lower() for name in numbered[0][1].split()]
    if header[0] != "time":
        raise ValueError(f"{path}: first column is {header[0]!r}, expected 'time'")
    if "time" in header[1:]:
        raise ValueError(f"{path}: several time columns, set wr_singlescale before wrdata")

    # rows
    rows = []
    for number, line in numbered[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no data rows")
    data = np.array(rows)

    time = data[:, 0]
    bad = np.nonzero(np.diff(time) <= 0)[0]
    if bad.size:
        number = numbered[bad[0] + 2][0]
        raise ValueError(f"{path}:{number}: time does not increase")

    # requested vectors
    result = {"time": time}
    for name in names:
        if name.lower() not in header:
            raise ValueError(f"{path}: no column {name!r} (columns: {' '.join(header[1:])})")
        result[name] = data[:, header.index(name.lower())]
    return result


# EDGES AND FREQUENCY

def _waveform(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape:
        raise ValueError(
            f"time and wave must be 1-D of equal length, got {time.shape} and {wave.shape}")
    return time, wave


def crossings(time, wave, level, rising=True):
    """Times where wave crosses level in the given direction, linearly interpolated."""
    time, wave = _waveform(time, wave)
    above = wave >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    w0, w1 = wave[index], wave[index + 1]
    return t0 + (level - w0) * (t1 - t0) / (w1 - w0)


def frequency(time, wave, level, start, stop):
    """Mean frequency from the rising crossings within [start, stop]."""
    if not stop > start:
        raise ValueError(f"empty window [{start}, {stop}]")
    edges = crossings(time, wave, level, rising=True)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise ValueError(
            f"{edges.size} rising crossings of {level} in [{start}, {stop}], need at least 3")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def frequency_whole_periods(time, wave, level, start, stop):
    """Mean frequency from the crossings of level in both directions within [start, stop].

    Only whole periods are used (an even number of half periods), so an uneven duty
    cycle cancels. Needs at least 3 crossings: one period fits in 1.5 periods of window.
    """
    if not stop > start:
        raise ValueError(f"empty window [{start}, {stop}]")
    edges = np.sort(np.concatenate((crossings(time, wave, level, rising=True),
                                    crossings(time, wave, level, rising=False))))
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise ValueError(
            f"{edges.size} crossings of {level} in [{start}, {stop}], need at least 3")
    periods = (edges.size - 1) // 2
    return float(periods / (edges[2 * periods] - edges[0]))


# PHASE ERROR

def phase_errors_ui(ref_edges, fb_edges, fout):
    """Error of the nearest feedback edge to every reference edge, in output UI.

    Positive means the feedback edge lags the reference.
    """
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.sort(np.asarray(fb_edges, dtype=float))
    if not fout > 0:
        raise ValueError(f"output frequency must be positive, got {fout}")
    if ref.ndim != 1 or ref.size < 2:
        raise ValueError("need at least 2 reference edges to know the reference period")
    if np.any(np.diff(ref) <= 0):
        raise ValueError("reference edges must increase")
    if fb.ndim != 1 or fb.size == 0:
        raise ValueError("no feedback edges")

    # nearest neighbour
    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    pick = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), before, after)
    delay = fb[pick] - ref

    half_period = 0.5 * np.median(np.diff(ref))
    keep = np.abs(delay) <= half_period
    if not np.any(keep):
        raise ValueError("no feedback edge within half a reference period of any reference edge")
    return delay[keep] * fout


def worst_abs(values):
    """Value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise ValueError("no values")
    return float(values[np.argmax(np.abs(values))])


def lock_error_ui(errors, last=16):
    """Largest |error| over the last `last` entries."""
    errors = np.asarray(errors, dtype=float).ravel()
    if last < 1:
        raise ValueError(f"last must be at least 1, got {last}")
    if errors.size < last:
        raise ValueError(f"{errors.size} errors, need at least {last}")
    return float(np.max(np.abs(errors[-last:])))


# POWER

def average_power(time, current, vdd, start, stop):
    """Supply power averaged over [start, stop] by trapezoids.

    Pass i(vdd) as ngspice reports it, negative while the source delivers power.
    It is negated here, so a current drawn from the supply gives positive power.
    """
    time, current = _waveform(time, current)
    if not stop > start:
        raise ValueError(f"empty window [{start}, {stop}]")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window [{start}, {stop}] outside the simulated [{time[0]}, {time[-1]}]")

    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.interp(t, time, -current)
    charge = np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t))
    return float(vdd * charge / (stop - start))


# BANDS AND STORAGE CODES

def _bands(bands, least):
    bands = np.asarray(bands, dtype=float)
    if bands.ndim != 2 or bands.shape[1] != 2:
        raise ValueError("bands must be a list of (f_bottom, f_top) pairs")
    if bands.shape[0] < least:
        raise ValueError(f"{bands.shape[0]} bands, need at least {least}")
    bad = np.nonzero(bands[:, 1] <= bands[:, 0])[0]
    if bad.size:
        raise ValueError(f"band {bad[0]} has f_top <= f_bottom")
    return bands


def band_overlap_pct(bands):
    """Smallest overlap between neighbouring bands, in percent of the upper band's bottom."""
    bands = _bands(bands, 2)
    top, bottom = bands[:-1, 1], bands[1:, 0]
    return float(np.min((top - bottom) / bottom * 100))


def tuning_range(bands):
    bands = _bands(bands, 1)
    return float(bands[:, 0].min()), float(bands[:, 1].max())


def linear_code_frequency(bands, band, code):
    """Frequency at (band, code), interpolated linearly in code between the band ends."""
    bottom, top = _bands(bands, 1)[band]
    return float(bottom + (top - bottom) * code / CODE_MAX)


def pick_band_code(bands, codes, target):
    """Band and storage code nearest to target.

    Among the bands that contain target, the one where target sits nearest the
    middle of the span is taken, to leave storage range both ways. codes gives the
    frequency at (band, code) as a callable codes(band, code) or as a table
    codes[band][code]. None means linear interpolation between the band ends.
    """
    bands = _bands(bands, 1)
    if codes is None:
        def codes(band, code):
            return linear_code_frequency(bands, band, code)
    elif not callable(codes):
        table = np.asarray(codes, dtype=float)
        if table.shape != (bands.shape[0], CODE_MAX + 1):
            raise ValueError(
                f"code table must be {bands.shape[0]} x {CODE_MAX + 1}, got {table.shape}")
        def codes(band, code):
            return table[band, code]

    # band
    position = (target - bands[:, 0]) / (bands[:, 1] - bands[:, 0])
    inside = np.nonzero((position >= 0) & (position <= 1))[0]
    if inside.size == 0:
        raise ValueError(f"target {target} lies outside every band")
    band = int(inside[np.argmin(np.abs(position[inside] - 0.5))])

    # code
    frequencies = np.array([codes(band, code) for code in range(CODE_MAX + 1)], dtype=float)
    code = int(np.argmin(np.abs(frequencies - target)))
    return band, code


def steps_in_window(codes, last=16):
    """Number of code changes in the last `last` entries of a per-cycle code sequence."""
    codes = np.asarray(codes).ravel()
    if last < 1:
        raise ValueError(f"last must be at least 1, got {last}")
    if codes.size < last:
        raise ValueError(f"{codes.size} codes, need at least {last}")
    window = codes[-last:]
    return int(np.count_nonzero(window[1:] != window[:-1]))
