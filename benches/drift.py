import dataclasses
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import blocks
import measure

ENDS = [(-40, 0.665), (-40, 0.735), (125, 0.665), (125, 0.735)]
TARGETS = {"3g0": 3.0e9, "4g5": 4.5e9}
PRESET = 16
CODE_GRID = [0, 16, 32]
TOP_REACH = 1.1  # code 32 runs about 6% above the preset code

# Held decks are timed in cycles of the fastest reference. Each starts from its operating point
# with the bias running, holds the lock point through the lead, then takes code 0 and code 32.
REFERENCE = 375e6
LEAD_CYCLES = 1.5
SLOT_CYCLES = 1.0
SETTLE_CYCLES = 0.4

# DRIFT_SOURCE=ideal holds iref at the value that the bias gives at the lock condition, so the
# ends show the ring's own drift, against which the reference's trim is set.
SOURCES = ("bias", "ideal")


def condition_corner(corner, temp, vdd):
    """The corner's process and passives at another temperature and supply, through a copy of its header."""
    text = corner.header.read_text()
    text, temps = re.subn(r"^\.temp\s+\S+", f".temp {temp}", text, flags=re.M)
    text, vdds = re.subn(r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", text, flags=re.M)
    if temps != 1 or vdds != 1:
        raise RuntimeError(f"{corner.header}: expected one .temp and one vdd line, found {temps} and {vdds}")
    header = corner.folder / f"header_{temp}_{vdd}.spice"
    header.write_text(text)
    return dataclasses.replace(corner, header=header, vdd=vdd)


def header_temp(corner):
    match = re.search(r"^\.temp\s+(\S+)", corner.header.read_text(), re.M)
    if not match:
        raise RuntimeError(f"{corner.header}: no .temp line")
    return float(match[1])


def enclosing(frequencies, target):
    """The nearest measured bands below and above target at the preset code."""
    bands = sorted(frequencies)
    below = [band for band in bands if frequencies[band] <= target]
    above = [band for band in bands if frequencies[band] > target]
    if not below or not above:
        raise ValueError(f"target {target / 1e9:.3f} GHz is outside bands {bands[0]} to {bands[-1]} at the preset code")
    return max(below), min(above)


def bracket(frequencies, target):
    """The two neighbouring bands whose frequencies at the preset code enclose target; the search keeps one of them."""
    low, high = enclosing(frequencies, target)
    if high != low + 1:
        raise ValueError(f"bands {low} and {high} enclose the target but are not neighbours")
    return low, high


def lock_code(codes, frequencies, target):
    """Storage code, interpolated in the measured grid, at which the band reaches target."""
    codes, frequencies = np.asarray(codes, dtype=float), np.asarray(frequencies, dtype=float)
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequency does not rise with the storage code")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise ValueError(f"target {target / 1e9:.3f} GHz is outside the band's codes")
    return int(round(float(np.interp(target, frequencies, codes))))


def margin_pct(bottom, top, target):
    """Storage reach left past target at one condition: negative when the rails fall short."""
    return min(top / target - 1, 1 - bottom / target) * 100


def drift_pct(frequency, locked):
    return (frequency / locked - 1) * 100


def span_pct(frequencies, locked):
    """The whole spread of the held frequencies, as a share of the locked one."""
    return (max(frequencies) - min(frequencies)) / locked * 100


# SEARCH

def coarse_bands(corner):
    """Frequencies of the coarse bands at the preset code, shared by both targets. Returns (frequencies, cpu)."""
    found, cpu = stepped(corner, [(band, PRESET) for band in blocks.COARSE_BANDS], "drift_coarse")
    return {band: held.frequency for band, held in zip(blocks.COARSE_BANDS, found)}, cpu


def reaches(corner, label, target, coarse):
    """(band, code) where the search would lock at the corner's own condition, or None when no band reaches
    target. Returns (point, cpu seconds)."""
    cpu = 0.0

    def tune(points, name):
        nonlocal cpu
        found, used = stepped(corner, points, f"drift_{label}_{name}")
        cpu += used
        return {point: held.frequency for point, held in zip(points, found)}

    known = dict(coarse)
    top = max(known)
    if target < min(known.values()):
        return None, cpu
    if target >= known[top] * TOP_REACH:
        return None, cpu
    if target >= known[top]:
        # past the top band's preset code, the upper codes of the top band may still reach it
        grid = tune([(top, code) for code in CODE_GRID], "codes")
        if grid[top, blocks.CODES] < target:
            return None, cpu
        return (top, lock_code(CODE_GRID, [grid[top, code] for code in CODE_GRID], target)), cpu
    for attempt in range(3):
        low, high = enclosing(known, target)
        if high == low + 1:
            break
        guess = low + (high - low) * (target - known[low]) / (known[high] - known[low])
        near = [band for band in range(int(guess) - 1, int(guess) + 3) if low < band < high and band not in known]
        found = tune([(band, PRESET) for band in near], f"fine{attempt}")
        known.update({band: frequency for (band, _), frequency in found.items()})
    low, high = bracket(known, target)
    band = high if known[high] - target < target - known[low] else low
    grid = tune([(band, code) for code in CODE_GRID], "codes")
    return (band, lock_code(CODE_GRID, [grid[band, code] for code in CODE_GRID], target)), cpu


# STEPPED DECK

@dataclasses.dataclass
class Held:
    frequency: float
    iref: float
    vring: float


def stepped_deck(corner, points, name, iref=None):
    """Bias (or a fixed iref), ring, phase buffers and divider, one reference cycle at each (band, code)."""
    cycle = 1 / REFERENCE
    lead, slot = LEAD_CYCLES * cycle, SLOT_CYCLES * cycle
    stop = lead + len(points) * slot
    source = ["xbias en 0 bias_out vdd 0 bias"]
    if iref is not None:
        # A fixed source alone finds no operating point at -40 C, so the operating point is taken with
        # the bias, whose current is then taken away as the fixed source comes in.
        source = ["xbias en 0 bias_raw vdd 0 bias", "vbias bias_raw bias_out 0",
                  "bhandover bias_out 0 i={i(vbias)*min(time/20p, 1)}",
                  f"iref_fixed vdd bias_out pwl(0 0 20p {iref:.6g})"]
    # At -40 C and 0.665 V the operating point needs more than the default 100 Newton iterations
    # and a 10 GOhm shunt on every node (70 pA at most, under 0.01% of iref).
    preamble = blocks.preamble(corner, "* prism-lanes held ring").replace(
        ".option method=trap klu", ".option method=trap klu itl1=1000 itl2=1000 rshunt=1e10")
    lines = [preamble,
             "vdd vdd 0 {vdd}", "ven en 0 {vdd}", "vrst rst 0 {vdd}",
             *blocks.stepped_sources(points, slot, lead),
             *source, "vsense bias_out iref 0", f"xring {blocks.RING_PORTS} ring",
             "xtap p0 clk vdd 0 phase_buffer", "xdiv clk rst fb div4 vdd 0 divider",
             "Cfb fb 0 {2f*cscale}", "Cdiv4 div4 0 {2f*cscale}"]
    for phase in range(8):
        lines += [f"xlane{phase} p{phase} lane{phase} vdd 0 phase_buffer", f"Clane{phase} lane{phase} 0 {{20f*cscale}}"]
    for phase in range(1, 8):
        lines += [f"xdummy{phase} p{phase} dummy{phase} vdd 0 phase_buffer", f"Cdummy{phase} dummy{phase} 0 {{1f*cscale}}"]
    step = blocks.TUNING_STEP.get(corner.name, blocks.TUNING_STEP["tt"])
    lines += [blocks.RING_START, ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=9", "save v(lane0) v(vring) i(vsense)", f"tran {step:.3g} {stop:.6g} 0 {step:.3g}",
              f"wrdata {name}.txt v(lane0) v(vring) i(vsense)", f"echo {blocks.DONE}", ".endc", ".end", ""]
    return "\n".join(lines), stop


def parse_stepped(folder, name, count, vdd):
    waves = measure.read_wrdata(folder / f"{name}.txt", ["v(lane0)", "v(vring)", "i(vsense)"])
    time, cycle = waves["time"], 1 / REFERENCE
    found = []
    for index in range(count):
        start = (LEAD_CYCLES + index + SETTLE_CYCLES) * cycle
        stop = (LEAD_CYCLES + index + SLOT_CYCLES) * cycle - 20e-12
        window = (time >= start) & (time <= stop)
        found.append(Held(measure.frequency_whole_periods(time, waves["v(lane0)"], vdd / 2, start, stop),
                          float(waves["i(vsense)"][window].mean()), float(waves["v(vring)"][window].mean())))
    return found


def stepped(corner, points, name, iref=None):
    deck, stop = stepped_deck(corner, points, name, iref)
    _, cpu = blocks.run_spice(deck, corner.folder, name, needed=stop * 0.999)
    return parse_stepped(corner.folder, name, len(points), corner.vdd), cpu


def hold(corner, band, code, name, iref=None):
    """The lock point and both code rails: (lock, code 0, code 32), cpu seconds."""
    return stepped(corner, [(band, code), (band, 0), (band, blocks.CODES)], name, iref)


# REPORT

def report(label, band, code, lock_condition, rows, prefix):
    """Print one lock point's table; rows are ((temp, vdd), (lock, code 0, code 32)) at the ends."""
    (lock_temp, lock_vdd), (locked, bottom, top) = lock_condition
    print(f"# {label} band {band} code {code}: {locked.frequency / 1e9:.4f} GHz, iref {locked.iref * 1e6:.3f} uA, "
          f"vring {locked.vring:.4f} V at {lock_temp:g} C, {lock_vdd} V; rails {bottom.frequency / 1e9:.4f} to "
          f"{top.frequency / 1e9:.4f} GHz")
    drifts, margins = [], []
    for (temp, vdd), (held, low, high) in rows:
        drifts.append(drift_pct(held.frequency, locked.frequency))
        margins.append(margin_pct(low.frequency, high.frequency, locked.frequency))
        print(f"#   {temp} C {vdd} V: {held.frequency / 1e9:.4f} GHz, drift {drifts[-1]:+.2f}%, "
              f"iref {held.iref * 1e6:.3f} uA ({drift_pct(held.iref, locked.iref):+.2f}%), vring {held.vring:.4f} V, "
              f"margin {margins[-1]:+.2f}%")
    spread = span_pct([locked.frequency] + [held.frequency for _, (held, _, _) in rows], locked.frequency)
    print(f"{prefix}drift_{label}_pct = {max(drifts, key=abs):.3f}")
    print(f"{prefix}span_{label}_pct = {spread:.3f}")
    print(f"margin_{label}_pct = {min(margins):.3f}")
    return max(drifts, key=abs), spread, min(margins)


def run_target(corner, label, target, source, coarse):
    point, cpu = reaches(corner, label, target, coarse)
    if point is None:
        return None, cpu
    band, code = point
    lock_condition = (header_temp(corner), corner.vdd)
    locked, used = hold(corner, band, code, f"drift_{label}_lock")
    cpu += used
    rows = []
    for temp, vdd in ENDS:
        if (temp, vdd) == lock_condition:
            rows.append(((temp, vdd), locked))
            continue
        condition = condition_corner(corner, temp, vdd)
        held, used = hold(condition, band, code, f"drift_{label}_{temp}_{vdd}",
                          locked[0].iref if source == "ideal" else None)
        cpu += used
        rows.append(((temp, vdd), held))
    return (band, code, (lock_condition, locked), rows), cpu


def main():
    corner = blocks.corner_from_environment()
    source = os.environ.get("DRIFT_SOURCE", "bias")
    if source not in SOURCES:
        raise RuntimeError(f"DRIFT_SOURCE is {source!r}, expected one of {', '.join(SOURCES)}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    coarse, _ = coarse_bands(corner)
    with ThreadPoolExecutor(len(TARGETS)) as pool:
        runs = dict(zip(TARGETS, pool.map(lambda label: run_target(corner, label, TARGETS[label], source, coarse),
                                          TARGETS)))

    # With a fixed iref the figures are the ring's own and carry their own names.
    prefix = "ring_" if source == "ideal" else ""
    figures = []
    for label, (result, _) in runs.items():
        if result is None:
            raise RuntimeError(f"{label}: no band reaches {TARGETS[label] / 1e9:.1f} GHz, so its lock point is not held")
        band, code, lock_condition, rows = result
        figures.append(report(label, band, code, lock_condition, rows, prefix))
    print(f"{prefix}drift_pct = {max((drift for drift, _, _ in figures), key=abs):.3f}")
    print(f"{prefix}span_pct = {max(spread for _, spread, _ in figures):.3f}")
    print(f"margin_pct = {min(margin for _, _, margin in figures):.3f}")
    # Per-run figures overlap when the two targets run side by side, so the total is taken here.
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"drift bench failed: {error}", file=sys.stderr)
        sys.exit(1)
