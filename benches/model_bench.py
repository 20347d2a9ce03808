import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

import blocks
import kick

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import loop, startup  # noqa: E402
from model.tuning import TuningTable  # noqa: E402

REFERENCES = (250e6, 375e6)
JOBS = 1  # a tuning round stays one deck, since a point reads differently at another place in a deck
KP_JOBS = 2  # the kick decks of the two lock points side by side, each a deck of its own
PRESET = 16
SEED_BANDS = (0, 16, 32, 48)  # the bias wait runs in band 0, and every search starts at 32 and turns to 16 or 48
ROUNDS = 4
NEAR_BANDS = 4  # over four bands the ring's curve bends by under 0.02%
KICK_UI = 0.5  # the settling bench's own kick
NOMINAL_WINDOW_UI = 0.125
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


# NETLIST VALUES

def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", word.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {word!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def element_value(text, scales):
    """A value such as 1.07k or {1.5p*cscale}: numbers and named scales multiplied together."""
    text = text.strip()
    if text.startswith("{") != text.endswith("}"):
        raise ValueError(f"unbalanced braces in {text!r}")
    value = 1.0
    for factor in text.strip("{}").split("*"):
        factor = factor.strip().lower()
        if factor in scales:
            value *= scales[factor]
        else:
            value *= spice_number(factor)
    return value


def subcircuit(netlist, name):
    lines, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if inside or lines:
                raise ValueError(f"subcircuit {name} is defined twice")
            inside = True
        elif words[0].lower() == ".ends" and inside:
            inside = False
            lines.append(".ends")
        elif inside:
            lines.append(line)
    if not lines:
        raise ValueError(f"no subcircuit {name} in the netlist")
    if inside:
        raise ValueError(f"subcircuit {name} has no .ends")
    return lines


def pump_rc(netlist, rscale, cscale):
    """Rh Cp of the chargepump subcircuit, with the corner's scales."""
    found = {}
    for line in subcircuit(netlist, "chargepump"):
        words = line.split("$")[0].split()
        if words and words[0].lower() in ("rh", "cp"):
            if words[0].lower() in found:
                raise ValueError(f"chargepump has two {words[0]} elements")
            if len(words) < 4:
                raise ValueError(f"chargepump: no value in {line.strip()!r}")
            found[words[0].lower()] = element_value(words[3], {"rscale": rscale, "cscale": cscale})
    missing = {"rh", "cp"} - set(found)
    if missing:
        raise ValueError(f"chargepump has no {', '.join(sorted(missing))}")
    if not (found["rh"] > 0 and found["cp"] > 0):
        raise ValueError(f"chargepump Rh {found['rh']} and Cp {found['cp']} must be positive")
    return found["rh"] * found["cp"]


def cpu_seconds():
    """This process and every ngspice run it waited for; the runs' own sums count a parallel one twice."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def corner_scale(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if not value:
        raise RuntimeError(f"SIGNOFF_{name.upper()} is unset")
    return float(value)


# BLOCK MEASUREMENTS

def measure_points(corner, points, name, estimates=None):
    """The points' frequencies from tuning decks. estimates: table_points of the points measured so far,
    from which each deck's fastest point and so its step are predicted; without them the deck takes the
    top band's step."""
    chunks = [chunk for chunk in (points[index::JOBS] for index in range(JOBS)) if chunk]

    def run(item):
        index, chunk = item
        if estimates is None:
            return blocks.measure_tuning(corner, chunk, f"{name}{index}")[0]
        return blocks.measure_tuning_ruled(corner, chunk, f"{name}{index}", fastest_estimate(chunk, estimates))[0]

    with ThreadPoolExecutor(JOBS) as pool:
        parts = list(pool.map(run, enumerate(chunks)))
    return {point: figure.frequency for part in parts for point, figure in part.items()}


def fastest_estimate(points, estimates):
    """The highest frequency of the points, from table_points' estimates: a band's preset code, or else its
    highest known point, with the code's rise above the preset code."""
    def base(band):
        known = [value for (at, _), value in estimates.items() if at == band]
        return estimates.get((band, PRESET), max(known))

    return max(base(band) * (blocks.CODE_RISE if code > PRESET else 1.0) for band, code in points) * blocks.PREDICTION_MARGIN


class AskedTable(TuningTable):
    """A tuning table that records every band whose frequency the model reads."""

    def __init__(self, points):
        super().__init__(points)
        self.asked = set()

    def frequency(self, band, code):
        self.asked.add(band)
        return super().frequency(band, code)


def table_points(found):
    """The measured points, and at every band with none an estimate of the preset code: a straight line
    between measured bands at most NEAR_BANDS apart, or else the cubic through the seed bands."""
    missing = [band for band in SEED_BANDS if (band, PRESET) not in found]
    if missing:
        raise ValueError(f"the estimate needs seed bands {missing} at the preset code")
    fit = numpy.polyfit(SEED_BANDS, [found[band, PRESET] for band in SEED_BANDS], len(SEED_BANDS) - 1)
    bands = sorted(band for band, code in found if code == PRESET)
    points = dict(found)
    for band in set(range(blocks.BANDS)) - {band for band, _ in found}:
        low = max((measured for measured in bands if measured < band), default=None)
        high = min((measured for measured in bands if measured > band), default=None)
        if low is not None and high is not None and high - low <= NEAR_BANDS:
            share = (band - low) / (high - low)
            points[band, PRESET] = found[low, PRESET] + share * (found[high, PRESET] - found[low, PRESET])
        else:
            points[band, PRESET] = float(numpy.polyval(fit, band))
    return points


def wanted(table):
    """What the model reads: the preset code of every band that a search of the lock sweeps visits
    (band 0 through the bias wait, the band above for the sweep's step), and both code ends of every
    band that a search settles in."""
    table.asked.clear()
    settled = {search_band(table, sweep, phase) for fref in REFERENCES for sweep in lock_sweep(table, fref)
               for phase in startup.DIV4_PHASES}
    return {(band, PRESET) for band in table.asked} | {(band, code) for band in settled for code in (0, blocks.CODES)}


def deck_path(points):
    """The points as one tuning path up the bands, each band's codes in turn, so that only a gap of more
    than one band needs a warm-up (blocks.tuning_schedule); a jump of the code needs none. A gap of one
    band is measured too, at the first code of the band after it, since that slot is cheaper than a warm-up."""
    path = []
    for band in sorted({band for band, _ in points}):
        codes = sorted(code for at, code in points if at == band)
        if path and path[-1][0] == band - 2:
            path.append((band - 1, codes[0]))
        path += [(band, code) for code in codes]
    return path


def measure_table(corner):
    """The ring where the model reads it, in rounds: the seed bands at the preset code, then what the
    searches of the lock sweeps read on the table so far, until they read no estimate."""
    found = measure_points(corner, [(band, PRESET) for band in SEED_BANDS], "model_seed")
    for round_number in range(ROUNDS):
        points = table_points(found)
        table = AskedTable(points)
        missing = wanted(table) - set(found)
        if not missing:
            return table, set(found)
        found.update(measure_points(corner, deck_path(missing), f"model_round{round_number}_", points))
    raise RuntimeError(f"the searches still read estimated bands after {ROUNDS} rounds of tuning decks")


def lock_sweep(table, fref):
    return startup.reference_sweep(fref, table.band_step(search_band(table, fref)))


def search_band(table, fref, div4_phase=0.0):
    return startup.run_to_loop(table, 0.25, 1.6e-9, fref, div4_phase=div4_phase).out.band


def lock_point(table, fref):
    """The band that the search picks at fref and the nearest code to 12 fref within the rails."""
    band = search_band(table, fref)
    code = int(round(min(max(table.lock_code(band, loop.DIVIDE * fref), 0), table.codes)))
    return band, code


def measure_kp(corner, table, points):
    """Kp at each (band, code) from one lead kick of 0.5 UI against a quiet run, as the settling bench takes it."""
    with ThreadPoolExecutor(KP_JOBS) as pool:
        return list(pool.map(lambda point: kick.measure_kp(corner, *point, table.frequency(*point), kicks=(KICK_UI,))[0],
                             points))


def write_table(table, measured, path):
    with open(path, "w") as output:
        output.write("band,code,frequency_hz,measured\n")
        for band in range(table.bands):
            for code, frequency in zip(*table.rows[band]):
                output.write(f"{band},{int(code)},{frequency:.6g},{int((band, int(code)) in measured)}\n")


# MODEL

def main():
    corner = blocks.corner_from_environment()
    rc_s = pump_rc(corner.netlist.read_text(), corner_scale("rscale"), corner_scale("cscale"))
    table, measured = measure_table(corner)
    write_table(table, measured, corner.folder / "model_tuning.csv")
    print(f"tuning_points = {len(measured)}")
    points = [lock_point(table, fref) for fref in REFERENCES]
    gains = measure_kp(corner, table, points)
    print("note: window_ui is the nominal 1/8 UI, not a measurement of the storage bank")

    results = []
    for fref, (band, code), kp in zip(REFERENCES, points, gains):
        parameters = loop.LoopParameters(fref=fref, kp=kp, rc_s=rc_s, window_ui=NOMINAL_WINDOW_UI,
                                         step_ui=table.step_ui(band, code))
        tag = f"{fref / 1e6:.0f}"
        print(f"band_{tag} = {band}")
        print(f"code_{tag} = {code}")
        print(f"kp_{tag} = {kp:.4f}")
        print(f"step_pct_{tag} = {parameters.step_ui / loop.DIVIDE * 100:.4f}")
        print(f"bw{tag}_mhz = {loop.bandwidth_hz(parameters) / 1e6:.3f}")
        print(f"peak{tag}_db = {loop.peaking_db(parameters):.3f}")

        frefs = lock_sweep(table, fref)
        result = startup.worst_lock(table, kp, rc_s, frefs, window_ui=NOMINAL_WINDOW_UI)
        # A start-up that never locks has no lock time: the figure is left out, so its row fails.
        if result.lock_cycle is None:
            print(f"no lock at {tag} MHz: none within {startup.MAX_CYCLES} cycles at fref {result.fref / 1e6:.4f} MHz "
                  f"(band {result.band}, code {result.code}, lol {result.lol}, cal_fail {result.cal_fail})")
            results.append(result)
            continue
        print(f"lock_us_{tag} = {result.lock_s * 1e6:.4f}")
        print(f"lock_cycles_{tag} = {result.lock_cycle}")
        print(f"acquire_cycles_{tag} = {result.lock_cycle - result.closed_cycle}")
        print(f"lock_fref_mhz_{tag} = {result.fref / 1e6:.4f}")
        print(f"lock_start_error_ui_{tag} = {result.start_error_ui:.2f}")
        results.append(result)

    estimated = sorted(band for band in table.asked if (band, PRESET) not in measured)
    if estimated:
        raise RuntimeError(f"the model read estimated bands {estimated}")

    steps = [table.step_ui(band, code) / loop.DIVIDE * 100 for band, code in points]
    print(f"rc_ns = {rc_s * 1e9:.4f}")
    print(f"window_ui = {NOMINAL_WINDOW_UI:.4f}")
    print(f"step_pct = {max(steps):.4f}")
    if all(result.lock_cycle is not None for result in results):
        print(f"lock_us = {max(result.lock_s for result in results) * 1e6:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
