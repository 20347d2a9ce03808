import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

import blocks
import measure

SETTINGS = [(band, code) for band in (0, 32, 63) for code in (0, blocks.CODES)]
KICKS_UI = [0.1, -0.1, 0.5, -0.5]
SETTLE = 6e-9
SPACING = 10e-9
BEFORE = (2.5e-9, 0.1e-9)
AFTER = (7e-9, 9.8e-9)
JOBS = 4


def edge_pwl(times, width=1e-9, edge=20e-12):
    """A source that falls at each time and rises again after width; a kit inverter turns it into rising edges."""
    points = ["0 {vdd}"]
    for at in times:
        points += [f"{at:.6g} {{vdd}}", f"{at + edge:.6g} 0", f"{at + width:.6g} 0", f"{at + width + edge:.6g} {{vdd}}"]
    return "pwl(" + " ".join(points) + ")"


def kick_times(frequency, kicks):
    """Reference and feedback edge times for each kick; ref leading is a positive kick."""
    reference, feedback = [], []
    for index, kick in enumerate(kicks):
        at, offset = SETTLE + index * SPACING, abs(kick) / frequency
        reference.append(at if kick > 0 else at + offset)
        feedback.append(at + offset if kick > 0 else at)
    return reference, feedback


def kick_deck(corner, band, code, frequency, kicks, name):
    reference, feedback = kick_times(frequency, kicks)
    # The run ends past the last window: ngspice has aborted on a last step squeezed onto tstop.
    stop = SETTLE + len(kicks) * SPACING + 0.1e-9
    lines = [blocks.preamble(corner, "* prism-lanes proportional kick"), f".param band={band} code={code}",
             "vdd vdd 0 {vdd}", "vdd_drive vdd_drive 0 {vdd}", "ven en 0 {vdd}",
             *blocks.band_sources(), *blocks.code_sources(),
             f"vref_source ref_source 0 {edge_pwl(reference)}", f"vfb_source fb_source 0 {edge_pwl(feedback)}",
             "xref_driver 0 vdd_drive ref_source ref INVx4_ASAP7_75t_L",
             "xfb_driver 0 vdd_drive fb_source fb INVx4_ASAP7_75t_L",
             "xbias en 0 iref vdd 0 bias", f"xring {blocks.RING_PORTS} ring",
             "xpfd ref fb en up upb dn dnb vdd 0 pfd", "xpump up upb dn dnb en vicp vring vdd 0 chargepump",
             "xlane0 p0 lane0 vdd 0 phase_buffer", "Clane0 lane0 0 {20f*cscale}",
             "xlane4 p4 lane4 vdd 0 phase_buffer", "Clane4 lane4 0 {20f*cscale}",
             ".ic v(p0)=0 v(p4)={vdd/2}", ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=9", f"tran 4p {stop:.6g} 0 4p", f"wrdata {name}.txt v(p0) v(p4)",
             f"echo {blocks.DONE}", ".endc", ".end", ""]
    return "\n".join(lines), stop


def ring_edges(corner, band, code, frequency, kicks, name):
    """Rising zero crossings of the ring's differential output p0 - p4, which move neither with vring nor with a buffer."""
    deck, stop = kick_deck(corner, band, code, frequency, kicks, name)
    _, cpu = blocks.run_spice(deck, corner.folder, name, needed=stop - 0.1e-9)
    waves = measure.read_wrdata(corner.folder / f"{name}.txt", ["v(p0)", "v(p4)"])
    return measure.crossings(waves["time"], waves["v(p0)"] - waves["v(p4)"], 0.0), cpu


def shift_ui(kicked, quiet, start, stop, period):
    """Mean lead of the kicked ring over the quiet one within a window, in output UI."""
    edges = kicked[(kicked > start) & (kicked < stop)]
    if len(edges) < 4:
        raise ValueError(f"too few ring edges between {start:.3g} s and {stop:.3g} s")
    nearest = quiet[numpy.searchsorted(quiet, edges).clip(1, len(quiet) - 1)]
    earlier = quiet[numpy.searchsorted(quiet, edges).clip(1, len(quiet) - 1) - 1]
    pair = numpy.where(numpy.abs(nearest - edges) < numpy.abs(earlier - edges), nearest, earlier)
    return float(numpy.mean(pair - edges)) / period


def phase_steps(kicked, quiet, frequency):
    """Kp of each kick: the ring's phase advance over a run with equal edges, over the kick, both in output UI."""
    gains = []
    for index, kick in enumerate(KICKS_UI):
        at = SETTLE + index * SPACING
        before = shift_ui(kicked, quiet, at - BEFORE[0], at - BEFORE[1], 1 / frequency)
        after = shift_ui(kicked, quiet, at + AFTER[0], at + AFTER[1], 1 / frequency)
        gains.append((after - before) / kick)
    return gains


def main():
    corner = blocks.corner_from_environment()
    tuning, cpu = blocks.measure_tuning(corner, SETTINGS, "kick_tuning")
    runs = [(setting, kicks, f"{name}_b{setting[0]}_c{setting[1]}") for setting in SETTINGS
            for kicks, name in ((KICKS_UI, "kick"), ([0.0] * len(KICKS_UI), "quiet"))]
    with ThreadPoolExecutor(JOBS) as pool:
        edges = list(pool.map(lambda run: ring_edges(corner, *run[0], tuning[run[0]].frequency, run[1], run[2]), runs))
    cpu += sum(more for _, more in edges)
    results = [phase_steps(edges[2 * index][0], edges[2 * index + 1][0], tuning[setting].frequency)
               for index, setting in enumerate(SETTINGS)]
    means = []
    for (band, code), gains in zip(SETTINGS, results):
        means.append(float(numpy.mean(gains)))
        print(f"kp_b{band}_c{code} = {means[-1]:.4f}")
        for kick, gain in zip(KICKS_UI, gains):
            print(f"kp_b{band}_c{code}_{'lead' if kick > 0 else 'lag'}{abs(kick):g} = {gain:.4f}")
    mismatch = [abs(gains[pair] - gains[pair + 1]) / abs(numpy.mean(gains[pair:pair + 2])) * 100
                for gains in results for pair in (0, 2)]
    print(f"kp_mean = {numpy.mean(means):.4f}")
    print(f"kp_spread_pct = {(max(means) - min(means)) / numpy.mean(means) * 100:.3f}")
    print(f"kick_mismatch_pct = {max(mismatch):.3f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"kick bench failed: {error}", file=sys.stderr)
        sys.exit(1)
