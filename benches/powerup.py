import sys
from pathlib import Path

import numpy

import blocks
import measure

# The sequencer's outputs through the bias wait: band 0, the storage bank preset, the detector
# and the divider held in reset, bias_en and bias_fast high.
BAND = 0
PRESET_CODE = 16

TOLERANCE = 0.05  # about one and a half band steps
FULL_SWING = 0.9  # share of vdd that lane0 must reach at both rails
STEPS_PER_CYCLE = 50

# TIMING
# The supply ramps from 0 in RAMP. The bias then settles with its filter bypassed, as in the
# sequencer's bias wait, for as many 375 MHz reference cycles as it takes in the bias bench to
# settle to 0.5% at that corner, before preset and the divider's reset fall. Its start-up
# begins only near the end of the ramp, so the wait counts from there. The run ends once the
# divider has given DIVIDED_EDGES feedback edges at the slowest frequency that the ring check
# accepts. The first edge comes within FIRST_EDGE clock cycles of the release.
RAMP = 20e-9
REFERENCE = 375e6
BIAS_CYCLES = {"tt": 17, "ss": 30, "ff": 9}  # bias_settle in CI 5273c85, over the present bias's 15, 26 and 8
DIVIDED_EDGES = 3
FIRST_EDGE = 3
MARGIN_CYCLES = 3
EDGE = 20e-12


def run_cycles():
    """Ring cycles after the release: the first feedback edge, the divided cycles between the edges, a margin."""
    return FIRST_EDGE + (DIVIDED_EDGES - 1) * blocks.DIVIDE + MARGIN_CYCLES


def release_time(corner_name):
    return RAMP + BIAS_CYCLES[corner_name] / REFERENCE


def stop_time(corner_name, expected):
    return release_time(corner_name) + run_cycles() / (expected * (1 - TOLERANCE))


def step(expected):
    """The rule's limit, a fiftieth of the fastest cycle that the ring check accepts, rounded down to 0.1 ps."""
    limit = 1 / (STEPS_PER_CYCLE * expected * (1 + TOLERANCE))
    return numpy.floor(limit * 1e13) / 1e13


PROBES = ["v(lane0)", "v(xdut.clk)", "v(fb)", "v(xdut.vring)", "v(xdut.iref)"]


def deck(corner, expected):
    stop, tstep, release = stop_time(corner.name, expected), step(expected), release_time(corner.name)
    high = f"pwl(0 0 {RAMP:.6g} {{vdd}})"
    held = f"pwl(0 0 {RAMP:.6g} {{vdd}} {release:.6g} {{vdd}} {release + EDGE:.6g} 0)"
    nets = ["0" if port == "vss" else port for port in blocks.ports(blocks.TOP.read_text(), "prism_lanes")]
    cells = [f"v(xdut.s{cell})" for cell in range(blocks.CODES)]

    # No .ic or .nodeset: the operating point is taken at zero supply, where every node is at 0.
    lines = [blocks.preamble(corner, "* prism-lanes power-up"),
             f"vdd vdd 0 {high}", f"vbias_en bias_en 0 {high}", f"vbias_fast bias_fast 0 {high}",
             "vloop_en loop_en 0 0", "vref ref 0 0", f"vpreset preset 0 {held}", f"vrst rst 0 {held}",
             *[f"vb{bit} b{bit} 0 {{vdd*{(BAND >> bit) & 1}}}" for bit in range(6)],
             f'.include "{blocks.TOP}"', f"xdut {' '.join(nets)} prism_lanes", *blocks.lane_loads(),
             *[f"C{net} {net} 0 {{2f*cscale}}" for net in ("div4", "stup", "stdn", "top", "bottom")],
             ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
             "save v(vdd) " + " ".join(PROBES + cells), f"tran {tstep:.3g} {stop:.6g} 0 {tstep:.3g}",
             f"let code = ({' + '.join(cells)}) / {corner.vdd}", f"wrdata powerup.txt v(vdd) {' '.join(PROBES)} code",
             "let points = length(time)", "echo POINTS $&points", f"echo {blocks.DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


def read_waves(path, stop):
    waves = measure.read_wrdata(path, ["v(vdd)", *PROBES, "code"])
    if waves["time"][-1] < stop * 0.999:
        raise RuntimeError(f"{path}: the transient stopped at {waves['time'][-1]:.4g} s, before {stop:.4g} s")
    return waves


# CHECKS

def ring_check(waves, vdd, expected, start, stop):
    """(failed, figures) of the ring: full swing at lane0 and the frequency within TOLERANCE of expected."""
    time, lane = waves["time"], waves["v(lane0)"]
    window = (time >= start) & (time <= stop)
    low, high = float(lane[window].min()), float(lane[window].max())
    figures = {"lane_low_v": low, "lane_high_v": high}
    try:
        frequency = measure.frequency_whole_periods(time, lane, vdd / 2, start, stop)
    except ValueError:
        return True, figures
    figures["f_ghz"] = frequency / 1e9
    figures["f_error_pct"] = (frequency / expected - 1) * 100

    # Halves of the window, to show that the bias has settled
    middle = (start + stop) / 2
    for name, (first, last) in (("f_first_half_ghz", (start, middle)), ("f_last_half_ghz", (middle, stop))):
        try:
            figures[name] = measure.frequency_whole_periods(time, lane, vdd / 2, first, last) / 1e9
        except ValueError:
            pass
    swing = low <= (1 - FULL_SWING) * vdd and high >= FULL_SWING * vdd
    return not swing or abs(frequency / expected - 1) > TOLERANCE, figures


def divider_check(waves, vdd, release):
    """(failed, figures) of the divider: clock edges counted between its feedback edges after the release."""
    time = waves["time"]
    clock = measure.crossings(time, waves["v(xdut.clk)"], vdd / 2)
    feedback = measure.crossings(time, waves["v(fb)"], vdd / 2)
    clock, feedback = clock[clock > release], feedback[feedback > release]
    counts = [int(numpy.count_nonzero((clock > first) & (clock <= last))) for first, last in zip(feedback[:-1], feedback[1:])]
    figures = {"fb_edges": len(feedback)}
    if counts:
        figures["divide_min"], figures["divide_max"] = min(counts), max(counts)
    failed = len(feedback) < DIVIDED_EDGES or any(count != blocks.DIVIDE for count in counts)
    return failed, figures


def bank_check(waves, start):
    """(failed, figures) of the storage bank: the code at PRESET_CODE from the end of the ramp to the end of the run."""
    code = waves["code"][waves["time"] >= start]
    low, high = float(code.min()), float(code.max())
    return low < PRESET_CODE - 0.5 or high > PRESET_CODE + 0.5, {"code_min": low, "code_max": high}


def checks(waves, vdd, expected, release):
    """The number of failed checks and every figure, by name."""
    stop = float(waves["time"][-1])
    ring_failed, ring = ring_check(waves, vdd, expected, release, stop)
    divider_failed, divider = divider_check(waves, vdd, release)
    bank_failed, bank = bank_check(waves, RAMP)
    figures = {**ring, **divider, **bank}
    figures["ring_failures"], figures["divider_failures"], figures["bank_failures"] = int(ring_failed), int(divider_failed), int(bank_failed)
    started = measure.crossings(waves["time"], waves["v(lane0)"], vdd / 2)
    if started.size:
        figures["ring_start_ns"] = float(started[0]) * 1e9
    window = waves["time"] >= release
    figures["vring_v"] = float(waves["v(xdut.vring)"][window].mean())
    return int(ring_failed) + int(divider_failed) + int(bank_failed), figures


def main():
    corner = blocks.corner_from_environment()
    if corner.name not in BIAS_CYCLES:
        raise RuntimeError(f"no bias wait for corner {corner.name}")

    # Band 0 at the preset code in a tuning deck of that point alone: the first slot of the band
    # search's coarse deck, at its step, without the four bands after it that no check reads.
    found, _ = blocks.measure_tuning(corner, [(BAND, PRESET_CODE)], "expected")
    expected = found[BAND, PRESET_CODE].frequency
    stop = stop_time(corner.name, expected)
    text = deck(corner, expected)
    output, _ = blocks.run_spice(text, corner.folder, "powerup", needed=stop)
    waves = read_waves(Path(corner.folder) / "powerup.txt", stop)
    failures, figures = checks(waves, corner.vdd, expected, release_time(corner.name))

    print(f"startup_failures = {failures}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"expected_ghz = {expected / 1e9:.4f}")
    print(f"step_ps = {step(expected) * 1e12:.2f}")
    print(f"release_ns = {release_time(corner.name) * 1e9:.3f}")
    print(f"stop_ns = {stop * 1e9:.3f}")
    print(f"transistors = {blocks.transistor_count(corner.netlist.read_text() + blocks.TOP.read_text(), text)}")
    print(f"points = {blocks.points_in(output)}")
    print(f"cpu_s = {blocks.children_cpu():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"powerup bench failed: {error}", file=sys.stderr)
        sys.exit(1)
