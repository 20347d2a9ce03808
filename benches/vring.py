import math

import numpy

import blocks
import loop
import measure

CYCLES = 2  # the first is the cycle that the fit reads


# MEASUREMENT

def cycle_windows(fref, cycles=CYCLES):
    """Whole reference cycles of a held code from the fit's settling time, as the fit deck reads its first."""
    start = blocks.SETTLE - 20e-12
    return [(start + cycle / fref, start + (cycle + 1) / fref) for cycle in range(cycles)]


def periods(edges, start, stop):
    """Start times and lengths of the output periods whose rising edges both fall within the window."""
    edges = numpy.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 4:
        raise ValueError(f"{inside.size} rising edges in [{start:.4g}, {stop:.4g}] s, need at least 4")
    return inside[:-1], numpy.diff(inside)


def mean_frequency(edges, start, stop):
    starts, lengths = periods(edges, start, stop)
    return float(lengths.size / lengths.sum())


def frequency_shift_pct(top_edges, other_edges, start, stop):
    """Frequency of another run over that of the top level within a window, less one, in percent."""
    return (mean_frequency(other_edges, start, stop) / mean_frequency(top_edges, start, stop) - 1) * 100


def stretch(top_edges, alone_edges, start, stop):
    """Largest change of a top-level output period within a window against the held period.

    The held period is the ring alone's period nearest in time, plus the median difference of
    the two runs over the window. The ring's drift from its start is the same in both runs, so
    only what the detector, the pump and the storage bank add is left. Returns (change in s,
    signed; the top level's median period in s; the span of the summed changes in s, which is the
    phase step when the change spreads over several periods).
    """
    top_starts, top = periods(top_edges, start, stop)
    alone_starts, alone = periods(alone_edges, start, stop)
    nearest = numpy.abs(alone_starts[None, :] - top_starts[:, None]).argmin(axis=1)
    difference = top - alone[nearest]
    change = difference - numpy.median(difference)
    worst = int(numpy.argmax(numpy.abs(change)))
    return float(change[worst]), float(numpy.median(top)), float(numpy.ptp(numpy.cumsum(change)))


def worst_signed(values):
    return max(values, key=abs)


def read_edges(path, vdd, needed):
    waves = measure.read_wrdata(path, ["v(lane0)", "v(vring)"])
    if waves["time"][-1] < needed:
        raise RuntimeError(f"{path}: the transient stopped at {waves['time'][-1]:.4g} s")
    return measure.crossings(waves["time"], waves["v(lane0)"], vdd / 2), waves


def mean_between(waves, name, start, stop):
    window = (waves["time"] >= start) & (waves["time"] <= stop)
    time = waves["time"][window]
    return float(numpy.trapezoid(waves[name][window], time) / (time[-1] - time[0]))


# LOCK POINTS

# The top level at the lock point's band and code with the detector pulsing as in lock, the same
# without the storage bank (the deck that the settling and loop benches fit), and the ring alone
# without the bank and the detector, all three with the fit deck's timing.
RUNS = {"top": dict(bank=True, detector=True), "fit": dict(bank=False, detector=True),
        "alone": dict(bank=False, detector=False)}


def run(corner, pick, name):
    """One of RUNS at a band search's pick (blocks.Pick), stepped at a fiftieth of its cycle; returns cpu seconds."""
    step = blocks.cycle_step(pick.frequency_at(pick.code) * blocks.PREDICTION_MARGIN, loop.MAX_STEP.get(corner.name))
    return loop.run_fit(corner, pick.band, [pick.code], name, CYCLES, step=step, **RUNS[name])


def lock_point(corner, band, code):
    """The figures of one lock point from its three runs in corner.folder, with fref its target's reference."""
    folder = corner.folder
    windows = cycle_windows(corner.fref)
    top, top_waves = read_edges(folder / "top.txt", corner.vdd, windows[-1][1])
    fit, _ = read_edges(folder / "fit.txt", corner.vdd, windows[-1][1])
    alone, alone_waves = read_edges(folder / "alone.txt", corner.vdd, windows[-1][1])
    fit_shifts = [frequency_shift_pct(top, fit, *window) for window in windows]
    alone_shifts = [frequency_shift_pct(top, alone, *window) for window in windows]
    changes = [stretch(top, alone, *window) for window in windows]
    change, held, _ = max(changes, key=lambda item: abs(item[0] / item[1]))
    bank_change = worst_signed([stretch(top, fit, *window)[0] for window in windows])
    whole = (windows[0][0], windows[-1][1])
    return {
        "band": band,
        "code": code,
        "f_top_ghz": mean_frequency(top, *windows[0]) / 1e9,
        "f_fit_ghz": mean_frequency(fit, *windows[0]) / 1e9,
        "f_alone_ghz": mean_frequency(alone, *windows[0]) / 1e9,
        "fit_pct": worst_signed(fit_shifts),
        "ring_alone_pct": worst_signed(alone_shifts),
        "ring_alone_first_pct": alone_shifts[0],
        "bank_stretch_ps": bank_change * 1e12,
        "stretch_ps": change * 1e12,
        "stretch_ui": change / held,
        "held_period_ps": held * 1e12,
        "phase_step_ui": max(step / length for _, length, step in changes),
        "vring_difference_mv": (mean_between(alone_waves, "v(vring)", *whole) - mean_between(top_waves, "v(vring)", *whole)) * 1e3,
    }


def figures(points):
    """(name, value) of every vring figure from lock_point's results by label."""
    found = [(f"{name}_{label}", f"{value}" if isinstance(value, int) else f"{value:.5g}")
             for label, point in points.items() for name, value in point.items()]
    stretch_ui = max(abs(point["stretch_ui"]) for point in points.values())
    phase_step = max(point["phase_step_ui"] for point in points.values())
    return found + [
        ("stretch_ps", f"{max(abs(point['stretch_ps']) for point in points.values()):.4f}"),
        ("stretch_ui", f"{stretch_ui:.5f}"),
        ("stretch_spur_dbc", f"{20 * math.log10(max(stretch_ui, 1e-9)):.2f}"),
        ("phase_step_spur_dbc", f"{20 * math.log10(max(phase_step, 1e-9)):.2f}"),
        ("fit_pct", f"{worst_signed([point['fit_pct'] for point in points.values()]):.5f}"),
        ("ring_alone_pct", f"{worst_signed([point['ring_alone_pct'] for point in points.values()]):.5f}"),
    ]


NOTES = [
    f"every vring figure is read over {CYCLES} reference cycles of the held code, the first of them the cycle that the fit reads",
    "stretch is the largest change of one output period against the held period, in either direction; "
    "stretch_spur_dbc = 20 log10(stretch_ui) is the reference spur of a phase sawtooth with that step, "
    "and phase_step_spur_dbc the same for the summed changes of the cycle",
    "fit_pct is (f without the storage bank / f top level - 1) and ring_alone_pct the same without the bank "
    "and the detector, each in the reference cycle where they differ most",
    "stretch is taken against the ring alone, and bank_stretch against the run without the storage bank",
]
