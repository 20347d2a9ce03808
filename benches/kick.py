import dataclasses
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

import blocks
import measure

KICKS_UI = (0.1, -0.1, 0.5, -0.5)
SWING_KICKS_UI = (0.5, -0.5)
TARGETS = (3.0e9, 4.5e9)
TOP_BAND = blocks.BANDS - 1
JOBS = 2  # independent decks side by side, so that the bench takes less than the sum of its decks

# Events sit 1.3 ps off the step grids: an edge on a time that the steps reach by sums
# stalled kick_b0_c0 at exactly 36 ns with a 5e-24 s step.
START = 1.5013e-9
RESETTLE = 2.0013e-9
SPACING = 4e-9
SETTLED = 0.5e-9
GAP = 0.6e-9
TAUS = numpy.geomspace(0.4e-9, 8e-9, 48)
KICK_RISE = 1.02  # a 0.5 UI kick speeds the ring by about 1.4% at its peak


@dataclasses.dataclass
class Segment:
    band: int
    code: int
    kicks: tuple


@dataclasses.dataclass
class Kicks:
    band: int
    code: int
    kicks: tuple
    gains: list
    kp: float
    frequency: float
    tau: float
    vcp_peak: float
    vcp_rest: float


# DECK

def edge_pwl(times, width=1e-9, edge=20e-12):
    """A source that falls at each time and rises again after width; a kit inverter turns it into rising edges."""
    points = ["0 {vdd}"]
    for at in times:
        points += [f"{at:.7g} {{vdd}}", f"{at + edge:.7g} 0", f"{at + width:.7g} 0", f"{at + width + edge:.7g} {{vdd}}"]
    return "pwl(" + " ".join(points) + ")"


def schedule(segments, frequency):
    """Each segment's events as (time, signed edge offset), each segment's span, and the stop time.

    Ref leading is a positive offset. The band and code switch at the start of each span.
    """
    events, spans, begin = [], [], 0.0
    for index, segment in enumerate(segments):
        first = begin + (START if index == 0 else RESETTLE)
        times = [(first + number * SPACING, kick / frequency) for number, kick in enumerate(segment.kicks)]
        end = times[-1][0] + SPACING
        events.append(times)
        spans.append((begin, end))
        begin = end
    return events, spans, begin + 0.1e-9


def kick_times(events):
    """Reference and feedback edge times; the later input trails by the offset."""
    reference, feedback = [], []
    for at, offset in events:
        reference.append(at + max(-offset, 0.0))
        feedback.append(at + max(offset, 0.0))
    return reference, feedback


def bit_sources(segments, spans):
    """Band bits and storage cells, switched at the start of each segment."""
    def source(name, node, values):
        points = [f"0 {{{values[0]}}}"]
        for index in range(1, len(values)):
            at = spans[index][0]
            points += [f"{at:.7g} {{{values[index - 1]}}}", f"{at + 20e-12:.7g} {{{values[index]}}}"]
        return f"{name} {node} 0 pwl(" + " ".join(points) + ")"

    lines = [source(f"vb{bit}", f"b{bit}", [f"vdd*{(segment.band >> bit) & 1}" for segment in segments]) for bit in range(6)]
    lines += [source(f"vs{cell}", f"s{cell}", [f"vdd*{int(segment.code > cell)}" for segment in segments])
              for cell in range(blocks.CODES)]
    return lines


CODE_PORTS = " ".join(f"s{cell}" for cell in range(blocks.CODES))
CURRENT_PROBES = {"unit": "@n.xring.xfeed.xunit0.nsrc[ids]", "source": "@n.xpump.nsrc[ids]"}
WAVES = " ".join(["v(p0)", "v(p4)", "v(xpump.vcp)", "v(vring)", *CURRENT_PROBES.values()])

# The detector starts in its reset state, as it sits after en rises with no edges. Its
# flip-flops hold either state at dc, and left free the operating point failed at the 3.0 GHz
# lock point at tt and at ff, -40 C (timestep too small, reported at xref_driver).
PFD_RESET = ".ic v(xpfd.upsetb)={vdd} v(xpfd.dnsetb)={vdd}"


def step(corner, fastest=None, events=()):
    """A fiftieth of the deck's fastest cycle, fastest (Hz), at most the ring's cap at this corner, and nudged
    down by 10 fs until every event time sits off the step grid. Without fastest, as for the top band,
    which nothing has measured before its kicks, the tuning deck's step for the top band."""
    if fastest is None:
        return blocks.TUNING_STEP.get(corner.name, 4e-12)
    chosen = blocks.cycle_step(fastest, blocks.RING_MAX_STEP.get(corner.name))
    while not off_grid(events, chosen):
        chosen = round(chosen - 1e-14, 16)
    return chosen


def off_grid(times, grid, clearance=0.02):
    """True when no time lies within clearance of a grid step of a whole number of grid steps from 0."""
    return all(abs(at / grid - round(at / grid)) > clearance for at in times)


def ring_loads():
    """The loads of the loop on the ring: lanes, the divider tap with the divider held in reset, dummy taps."""
    lines = ["vrst rst 0 {vdd}", "xtap p0 clk vdd 0 phase_buffer", "xdiv clk rst fb_divider div4 vdd 0 divider",
             "Cfb_divider fb_divider 0 {2f*cscale}", "Cdiv4 div4 0 {2f*cscale}"]
    for phase in range(8):
        lines += [f"xlane{phase} p{phase} lane{phase} vdd 0 phase_buffer", f"Clane{phase} lane{phase} 0 {{20f*cscale}}"]
    for phase in range(1, 8):
        lines += [f"xdummy{phase} p{phase} dummy{phase} vdd 0 phase_buffer", f"Cdummy{phase} dummy{phase} 0 {{1f*cscale}}"]
    return lines


def edge_times(segments, frequency):
    """Every time at which the reference or the feedback source starts an edge."""
    events, _, _ = schedule(segments, frequency)
    reference, feedback = kick_times([event for times in events for event in times])
    return sorted(set(reference) | set(feedback))


def kick_deck(corner, segments, frequency, name, load=0.0, fastest=None, twin=()):
    """fastest: the ring's fastest frequency over the segments, which sets the step; without it, the top band's step.

    twin: the edge times of the other run of a kicked and quiet pair. A source on a node of its own
    repeats those that this run lacks, so that both runs cut their steps at the same breakpoints.
    Without it the kicked run alone cut its steps at the later edge of each kick, and that moved its
    ring by about 0.1 ps a kick, which read as lead gains 3 to 5% over lag gains at 0.1 UI.
    """
    events, spans, stop = schedule(segments, frequency)
    reference, feedback = kick_times([event for times in events for event in times])
    own = set(reference) | set(feedback)
    others = sorted(at for at in set(twin) if min(abs(at - mine) for mine in own) > 1e-15)
    # Both runs of a pair take their step off the grid of every edge of the pair, so they share it.
    tstep = step(corner, fastest, sorted(own | set(others)))
    lines = [blocks.preamble(corner, "* prism-lanes proportional kick"),
             "vdd vdd 0 {vdd}", *blocks.driver_supply("vdd_drive"), "ven en 0 {vdd}", *bit_sources(segments, spans),
             f"vref_source ref_source 0 {edge_pwl(reference)}", f"vfb_source fb_source 0 {edge_pwl(feedback)}",
             "xref_driver 0 vdd_drive ref_source ref INVx4_ASAP7_75t_L",
             "xfb_driver 0 vdd_drive fb_source fb INVx4_ASAP7_75t_L",
             *blocks.driver_drains("xref_driver"), *blocks.driver_drains("xfb_driver"),
             *([f"vtwin twin 0 {edge_pwl(others)}", "rtwin twin 0 1k"] if others else []),
             "xbias en 0 iref vdd 0 bias", f"xring {blocks.RING_PORTS} ring",
             "xpfd ref fb en up upb dn dnb vdd 0 pfd",
             f"xpump up upb dn dnb vicp vring {CODE_PORTS} vdd 0 chargepump",
             *ring_loads(),
             *([f"iload vdd vring {load:.4g}"] if load else []),
             blocks.RING_START, PFD_RESET, ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=9", f"save {WAVES}",
             f"tran {tstep:.6g} {stop:.7g} 0 {tstep:.6g}",
             f"wrdata {name}.txt {WAVES}",
             f"echo {blocks.DONE}", ".endc", ".end", ""]
    return "\n".join(lines), events, spans, stop


# MEASUREMENT

def advance(kicked, quiet):
    """Advance of each kicked edge over the nearest quiet edge, in seconds, at the kicked edges' times."""
    kicked, quiet = numpy.asarray(kicked, dtype=float), numpy.asarray(quiet, dtype=float)
    if len(quiet) < 2 or len(kicked) < 2:
        raise ValueError("too few ring edges to compare the kicked and quiet runs")
    later = numpy.searchsorted(quiet, kicked).clip(1, len(quiet) - 1)
    nearest = numpy.where(numpy.abs(quiet[later] - kicked) < numpy.abs(quiet[later - 1] - kicked), quiet[later], quiet[later - 1])
    return nearest - kicked


def fit_shifts(kicked, quiet, events, span, taus=TAUS, gap=GAP):
    """Settled advance of the ring at each event in seconds, and the fitted decay time.

    The kicked run is compared with a quiet run that has the same events with equal edges, so
    the ring's start, the detector's reset pulses and the switches' own charge drop out. The
    advance over the span is fitted at once: a constant carried from earlier spans, and for
    each event a step plus a tail. The tails share one decay time (Rh Cp with the ring's own
    conductance), so a tail still running at the next event is not taken for its shift.
    Edges within gap of an event, while the pulse itself lands, are left out.
    """
    if not events:
        raise ValueError("no kick to fit")
    kicked = numpy.asarray(kicked, dtype=float)
    moved = advance(kicked, quiet)
    keep = (kicked > span[0] + SETTLED) & (kicked < span[1])
    for at in events:
        keep &= ~((kicked > at) & (kicked < at + gap))
    bounds = [span[0] + SETTLED] + list(events) + [span[1]]
    counts = [numpy.count_nonzero(keep & (kicked > low) & (kicked < high)) for low, high in zip(bounds, bounds[1:])]
    if min(counts) < 3:
        raise ValueError(f"too few ring edges around the kicks between {span[0]:.4g} s and {span[1]:.4g} s")
    times, moved = kicked[keep], moved[keep]

    def fit(tau):
        columns = [numpy.ones_like(times)]
        for at in events:
            after = times > at
            columns += [after.astype(float), numpy.where(after, numpy.exp(-(times - at) / tau), 0.0)]
        matrix = numpy.column_stack(columns)
        solution, *_ = numpy.linalg.lstsq(matrix, moved, rcond=None)
        return float(numpy.sum((matrix @ solution - moved) ** 2)), solution

    # grid, then golden section between the best point's neighbours
    residuals = [fit(tau)[0] for tau in taus]
    best = int(numpy.argmin(residuals))
    if best == len(taus) - 1:
        raise ValueError(f"the kick tails did not settle within the fit (decay time above {taus[-1]:.3g} s)")
    low, high = numpy.log(taus[max(best - 1, 0)]), numpy.log(taus[best + 1])
    ratio = (numpy.sqrt(5) - 1) / 2
    for _ in range(30):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if fit(numpy.exp(left))[0] < fit(numpy.exp(right))[0]:
            high = right
        else:
            low = left
    tau = float(numpy.exp(0.5 * (low + high)))
    _, solution = fit(tau)
    return [float(solution[1 + 2 * event]) for event in range(len(events))], tau


def gains(shifts, offsets):
    """Kp of each kick: the ring's settled advance over the edge offset."""
    if not len(offsets) or any(offset == 0 for offset in offsets):
        raise ValueError("every kick needs unequal edges")
    return [float(shift / offset) for shift, offset in zip(shifts, offsets)]


def mismatch_pct(kicks, values):
    """Largest difference between the lead and lag gains of equal size, over their mean, in percent."""
    table = dict(zip(kicks, values))
    pairs = [(table[size], table[-size]) for size in sorted({abs(kick) for kick in kicks if kick}) if size in table and -size in table]
    if not pairs:
        raise ValueError("no lead and lag kicks of equal size")
    return max(abs(lead - lag) / abs(0.5 * (lead + lag)) * 100 for lead, lag in pairs)


def spread_pct(values):
    values = numpy.asarray(values, dtype=float)
    if values.size < 2:
        raise ValueError("a spread needs two values")
    return float((values.max() - values.min()) / abs(values.mean()) * 100)


# RUNS

def run_kicks(corner, segments, frequency, name, load=0.0, fastest=None):
    """A kicked and a quiet transient through the segments; returns a Kicks for each segment, and the
    source currents before the first kick. fastest: the ring's fastest frequency over the segments,
    which sets the decks' step (kick_deck)."""
    quiet_segments = [Segment(segment.band, segment.code, tuple(0.0 for _ in segment.kicks)) for segment in segments]
    edges, waves = {}, None
    times = {"kicked": edge_times(segments, frequency), "quiet": edge_times(quiet_segments, frequency)}
    for label, runs, other in (("kicked", segments, "quiet"), ("quiet", quiet_segments, "kicked")):
        deck, events, spans, stop = kick_deck(corner, runs, frequency, f"{name}_{label}", load, fastest, times[other])
        deck, _ = blocks.warm_seeded(deck, corner, f"{name}_{label}")
        blocks.run_spice(deck, corner.folder, f"{name}_{label}", needed=stop - 0.1e-9)
        found = measure.read_wrdata(corner.folder / f"{name}_{label}.txt", WAVES.split())
        if found["time"][-1] < stop * 0.999:
            raise RuntimeError(f"{name}_{label}: the transient stopped at {found['time'][-1]:.4g} s")
        edges[label] = measure.crossings(found["time"], found["v(p0)"] - found["v(p4)"], 0.0)
        if label == "kicked":
            waves, kicked_events = found, events
    lead_in = (waves["time"] > kicked_events[0][0][0] - 1e-9) & (waves["time"] < kicked_events[0][0][0])
    currents = mean_currents(waves, lead_in)
    results = []
    for segment, times, span in zip(segments, kicked_events, spans):
        shifts, tau = fit_shifts(edges["kicked"], edges["quiet"], [at for at, _ in times], span)
        values = gains(shifts, [offset for _, offset in times])
        inside = (edges["quiet"] > span[0] + SETTLED) & (edges["quiet"] < span[1])
        period = float(numpy.mean(numpy.diff(edges["quiet"][inside])))
        rest = (waves["time"] > times[0][0] - 1e-9) & (waves["time"] < times[0][0])
        peak = numpy.zeros_like(rest)
        for (at, offset), kick in zip(times, segment.kicks):
            if kick == max(segment.kicks) and kick > 0:
                peak |= (waves["time"] > at) & (waves["time"] < at + SPACING)
        results.append(Kicks(segment.band, segment.code, tuple(segment.kicks), values, float(numpy.mean(values)), 1 / period, tau,
                             float(waves["v(xpump.vcp)"][peak].max()) if peak.any() else float("nan"),
                             float(waves["v(xpump.vcp)"][rest].mean())))
    return results, currents


def mean_currents(waves, window):
    """The ring's first unit source and the pump source's per-instance current, averaged over window."""
    if not numpy.any(window):
        raise RuntimeError("no time points in the window for the source currents")
    found = {}
    for key, probe in CURRENT_PROBES.items():
        if probe not in waves:
            raise RuntimeError(f"the run wrote no {key} current")
        found[key] = abs(float(numpy.mean(waves[probe][window])))
    return found


def multiplier(netlist, subckt, device):
    """m of one device line inside a subcircuit of the netlist that signoff hands the bench."""
    body = re.search(rf"^\.subckt\s+{subckt}\b(.*?)^\.ends", Path(netlist).read_text(), re.M | re.S | re.I)
    line = body and re.search(rf"^\s*{device}\s.*$", body[1], re.M | re.I)
    found = line and re.search(r"\bm\s*=\s*(\d+)", line[0], re.I)
    if not found:
        raise RuntimeError(f"no {device} with m= in subcircuit {subckt} of {netlist}")
    return int(found[1])


def measure_kp(corner, band, code, frequency, kicks=KICKS_UI, name=None):
    """Kp at one (band, code): returns (mean Kp, [Kp of each kick]).

    frequency sets the edge offsets and, as the ring's frequency at the point, the step; each Kp is
    the ring's settled edge advance over the edge offset, so it needs no exact frequency.
    """
    name = name or f"kick_b{band}_c{code}"
    (result,), _ = run_kicks(corner, [Segment(band, code, tuple(kicks))], frequency, name,
                             fastest=frequency * KICK_RISE * blocks.PREDICTION_MARGIN)
    return result.kp, result.gains


# LOCK POINTS

def lock_run(name, point=None):
    """(segments, frequency, name) of one run for run_kicks: kick_3g0 and kick_4g5 at their lock point's
    (band, code), the 4.5 GHz one also at both code ends of its band, and kick_top at the top band."""
    if name == "kick_top":
        return [Segment(TOP_BAND, blocks.CODES, KICKS_UI)], TARGETS[1], name
    band, code = point
    if name == "kick_3g0":
        return [Segment(band, code, KICKS_UI)], TARGETS[0], name
    if name == "kick_4g5":
        return [Segment(band, code, KICKS_UI), Segment(band, 0, SWING_KICKS_UI),
                Segment(band, blocks.CODES, SWING_KICKS_UI)], TARGETS[1], name
    raise ValueError(f"no kick run {name}")


def figures(corner, done):
    """(name, value) of every pump figure from what run_kicks returned for kick_4g5, kick_3g0 and kick_top."""
    (lock_4g5, *codes), currents = done["kick_4g5"]
    (lock_3g0,), _ = done["kick_3g0"]
    (top,), _ = done["kick_top"]
    found = []
    for label, result in (("3g0", lock_3g0), ("4g5", lock_4g5)):
        found.append((f"kp_{label}", f"{result.kp:.4f}"))
        for kick, gain in zip(result.kicks, result.gains):
            found.append((f"kp_{label}_{'lead' if kick > 0 else 'lag'}_{round(abs(kick) * 10):02d}", f"{gain:.4f}"))
        found.append((f"tau_{label}_ns", f"{result.tau * 1e9:.3f}"))
        found.append((f"vcp_{label}_v", f"{result.vcp_rest:.4f}"))
    found += [(f"kp_b{result.band}_c{result.code}", f"{result.kp:.4f}") for result in codes]
    swept = [result.kp for result in codes] + [lock_4g5.kp]
    every = [lock_3g0.kp, lock_4g5.kp] + [result.kp for result in codes]
    worst = max(mismatch_pct(result.kicks, result.gains) for result in (lock_3g0, lock_4g5, top))
    unit = currents["unit"] * multiplier(corner.netlist, "ring_unit", "Nsrc")
    icp = currents["source"] * multiplier(corner.netlist, "chargepump", "Nsrc")
    return found + [
        ("kp_min", f"{min(every):.4f}"),
        ("kp_max", f"{max(every):.4f}"),
        ("kp_code_spread_pct", f"{spread_pct(swept):.3f}"),
        ("kick_mismatch_pct", f"{worst:.3f}"),
        ("kp_top", f"{top.kp:.4f}"),
        ("top_kick_ratio", f"{top.gains[top.kicks.index(0.5)] / top.gains[top.kicks.index(-0.5)]:.4f}"),
        ("top_kick_mismatch_pct", f"{mismatch_pct(top.kicks, top.gains):.3f}"),
        ("top_vcp_rest_v", f"{top.vcp_rest:.4f}"),
        ("kick_excursion_v", f"{top.vcp_peak - top.vcp_rest:.4f}"),
        ("headroom_v", f"{corner.vdd - top.vcp_peak:.4f}"),
        ("iunit_icp_pct", f"{unit / icp * 100:.3f}"),
    ]


# HEADROOM SWEEP

LOADS = tuple(step * 300e-6 for step in range(5))
AGREE_PCT = 5.0


def smallest_drop(points):
    """From (drop, mismatch) points, the smallest drop at which the kicks still agree within AGREE_PCT.

    Going down from the largest drop, the answer lies between the last point that agrees and the
    first that does not; it is interpolated linearly in the mismatch between those two.
    """
    ordered = sorted(points, reverse=True)
    if not ordered or ordered[0][1] > AGREE_PCT:
        raise ValueError("the kicks disagree even at the largest drop")
    for (drop, mismatch), (lower, worse) in zip(ordered, ordered[1:]):
        if worse > AGREE_PCT:
            return drop - (drop - lower) * (AGREE_PCT - mismatch) / (worse - mismatch)
    return ordered[-1][0]


def headroom():
    """Top band at code 32 with a test current pushed into vring, which lifts vring and vcp and so
    shrinks the pump's drop. Prints each point and the smallest drop at which the kicks still agree."""
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    corner = blocks.corner_from_environment()
    runs = [([Segment(TOP_BAND, blocks.CODES, KICKS_UI)], TARGETS[1], f"headroom_{round(load * 1e6)}u", load) for load in LOADS]
    with ThreadPoolExecutor(JOBS) as pool:
        done = list(pool.map(lambda run: run_kicks(corner, *run), runs))
    points = []
    for load, ((result,), _) in zip(LOADS, done):
        drop, mismatch = corner.vdd - result.vcp_peak, mismatch_pct(result.kicks, result.gains)
        points.append((drop, mismatch))
        tag = f"{round(load * 1e6)}u"
        print(f"load_{tag}: vcp_rest {result.vcp_rest:.4f} V, drop {drop:.4f} V, excursion {result.vcp_peak - result.vcp_rest:.4f} V, "
              f"kp {result.kp:.4f}, mismatch {mismatch:.2f} %, gains " + " ".join(f"{gain:.4f}" for gain in result.gains))
    drop = smallest_drop(points)
    excursion = done[0][0][0].vcp_peak - done[0][0][0].vcp_rest
    print(f"drop_min_v = {drop:.4f}")
    print(f"excursion_v = {excursion:.4f}")
    print(f"headroom_limit_v = {drop + excursion:.4f}")
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {end.ru_utime - start.ru_utime + end.ru_stime - start.ru_stime:.1f}")


if __name__ == "__main__":
    # The pump's figures at the lock points come from benches/lockpoint.py.
    if sys.argv[1:] != ["headroom"]:
        print("usage: kick.py headroom", file=sys.stderr)
        sys.exit(2)
    try:
        headroom()
    except (RuntimeError, ValueError) as error:
        print(f"headroom bench failed: {error}", file=sys.stderr)
        sys.exit(1)
