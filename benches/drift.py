import dataclasses
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import blocks

LOCK_TEMP = -40
LOCK_VDD = 0.7
CONDITIONS = [(-40, 0.665), (-40, 0.735), (125, 0.665), (125, 0.7), (125, 0.735)]
TARGETS = {"3g0": 3.0e9, "4g5": 4.5e9}
PRESET = 16
CODE_GRID = [0, 16, 32]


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


def run_target(lock, corners, label, target):
    cpu = 0.0

    def tune(corner, points, name):
        nonlocal cpu
        found, used = blocks.measure_tuning(corner, points, f"drift_{label}_{name}")
        cpu += used
        return {point: figure.frequency for point, figure in found.items()}

    # band bracket at the lock condition
    coarse = tune(lock, [(band, PRESET) for band in (0, 16, 32, 48, 63)], "coarse")
    known = {band: frequency for (band, _), frequency in coarse.items()}
    for attempt in range(3):
        low, high = enclosing(known, target)
        if high == low + 1:
            break
        guess = low + (high - low) * (target - known[low]) / (known[high] - known[low])
        near = [band for band in range(int(guess) - 1, int(guess) + 3) if low < band < high and band not in known]
        found = tune(lock, [(band, PRESET) for band in near], f"fine{attempt}")
        known.update({band: frequency for (band, _), frequency in found.items()})
    low, high = bracket(known, target)
    chosen = [high if known[high] - target < target - known[low] else low]

    # lock code in each bracketing band, then both bands at every condition
    grid = tune(lock, [(band, code) for band in chosen for code in CODE_GRID], "codes")
    codes = {band: lock_code(CODE_GRID, [grid[band, code] for code in CODE_GRID], target) for band in chosen}
    points = [(band, code) for band in chosen for code in (0, codes[band], blocks.CODES)]
    # at the lock condition the lock code meets the target by construction
    at_lock = {**grid, **{(band, codes[band]): target for band in chosen}}
    rows = [(LOCK_TEMP, LOCK_VDD, at_lock)]
    for (temp, vdd), condition in zip(CONDITIONS, corners):
        rows.append((temp, vdd, tune(condition, points, f"{temp}_{vdd}")))
    return [(band, codes[band], rows) for band in chosen], cpu


def main():
    corner = blocks.corner_from_environment()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    lock = condition_corner(corner, LOCK_TEMP, LOCK_VDD)
    corners = [condition_corner(corner, temp, vdd) for temp, vdd in CONDITIONS]
    with ThreadPoolExecutor(len(TARGETS)) as pool:
        runs = dict(zip(TARGETS, pool.map(lambda label: run_target(lock, corners, label, TARGETS[label]), TARGETS)))

    worst = None
    for label, (results, _) in runs.items():
        target = TARGETS[label]
        for band, code, rows in results:
            _, _, at_lock = rows[0]
            reference = at_lock[band, code]
            down, up = (1 - at_lock[band, 0] / reference) * 100, (at_lock[band, blocks.CODES] / reference - 1) * 100
            print(f"# {label} band {band} code {code}: {reference / 1e9:.4f} GHz at {LOCK_TEMP} C, {LOCK_VDD} V; "
                  f"{code} codes down ({down:.2f}%), {blocks.CODES - code} up ({up:.2f}%)")
            drifts, margins = [], []
            for temp, vdd, found in rows[1:]:
                drift = (found[band, code] / reference - 1) * 100
                margin = margin_pct(found[band, 0], found[band, blocks.CODES], target)
                drifts.append(drift)
                margins.append(margin)
                print(f"#   {temp} C {vdd} V: {found[band, code] / 1e9:.4f} GHz, drift {drift:+.2f}%, "
                      f"rails {found[band, 0] / 1e9:.4f} to {found[band, blocks.CODES] / 1e9:.4f} GHz, margin {margin:+.2f}%")
            print(f"drift_{label}_b{band}_max_pct = {max(drifts, key=abs):.3f}")
            print(f"margin_{label}_b{band}_pct = {min(margins):.3f}")
            worst = min(margins) if worst is None else min(worst, min(margins))
    print(f"margin_pct = {worst:.3f}")
    # Per-run figures overlap when the two targets run side by side, so the total is taken here.
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"drift bench failed: {error}", file=sys.stderr)
        sys.exit(1)
