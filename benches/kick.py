"""Proportional gain Kp from single PFD kicks into the open ring, at bands 0, 32, 63 and storage codes 0 and 32."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

import blocks
import measure

SETTINGS = [(band, code) for band in (0, 32, 63) for code in (0, blocks.CODES)]
KICKS_UI = [0.1, -0.1, 0.5, -0.5]
SETTLE = 3e-9
SPACING = 10e-9
BEFORE = (2.5e-9, 0.1e-9)
AFTER = (7e-9, 9.8e-9)
JOBS = 3


def edge_pwl(times, width=1e-9, edge=20e-12):
    """A source that falls at each time and rises again after width; a kit inverter turns it into rising edges."""
    points = ["0 {vdd}"]
    for at in times:
        points += [f"{at:.6g} {{vdd}}", f"{at + edge:.6g} 0", f"{at + width:.6g} 0", f"{at + width + edge:.6g} {{vdd}}"]
    return "pwl(" + " ".join(points) + ")"


def kick_times(frequency):
    """Reference and feedback edge times for each kick; ref leading is a positive kick."""
    reference, feedback = [], []
    for index, kick in enumerate(KICKS_UI):
        at, offset = SETTLE + index * SPACING, abs(kick) / frequency
        reference.append(at if kick > 0 else at + offset)
        feedback.append(at + offset if kick > 0 else at)
    return reference, feedback


def kick_deck(corner, band, code, frequency, name):
    reference, feedback = kick_times(frequency)
    stop = SETTLE + len(KICKS_UI) * SPACING
    lines = [blocks.preamble(corner, "* prism-lanes proportional kick"), f".param band={band} code={code}",
             "vdd vdd 0 {vdd}", "vdd_drive vdd_drive 0 {vdd}", "ven en 0 {vdd}",
             *blocks.band_sources(), *blocks.code_sources(),
             f"vref_source ref_source 0 {edge_pwl(reference)}", f"vfb_source fb_source 0 {edge_pwl(feedback)}",
             "xref_driver 0 vdd_drive ref_source ref INVx4_ASAP7_75t_L",
             "xfb_driver 0 vdd_drive fb_source fb INVx4_ASAP7_75t_L",
             "xbias en iref vdd 0 bias", f"xring {blocks.RING_PORTS} ring",
             "xpfd ref fb en up upb dn dnb vdd 0 pfd", "xpump up upb dn dnb en vicp vring vdd 0 chargepump",
             "xlane p0 lane vdd 0 phase_buffer", "Clane lane 0 {20f*cscale}",
             ".ic v(p0)=0 v(p4)={vdd/2}", ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=9", f"tran 4p {stop:.6g} 0 4p", f"wrdata {name}.txt v(lane)",
             f"echo {blocks.DONE}", ".endc", ".end", ""]
    return "\n".join(lines), stop


def phase_steps(time, wave, level, frequency):
    """Kp of each kick: the ring's phase advance, in output UI, over the kick's error in output UI."""
    edges = measure.crossings(time, wave, level)
    gains = []
    for index, kick in enumerate(KICKS_UI):
        at = SETTLE + index * SPACING
        before = edges[(edges > at - BEFORE[0]) & (edges < at - BEFORE[1])]
        after = edges[(edges > at + AFTER[0]) & (edges < at + AFTER[1])]
        if len(before) < 4 or len(after) < 4:
            raise ValueError(f"kick {index}: too few ring edges to fit")
        slope, offset = numpy.polyfit(numpy.arange(len(before)), before, 1)
        # Number the later edges by the earlier fit's period, so each lands on its own cycle.
        cycles = numpy.rint((after - offset) / slope)
        advance = float(numpy.mean(offset + slope * cycles - after)) / slope
        gains.append(advance / kick)
    return gains


def measure_kicks(corner, band, code, frequency):
    name = f"kick_b{band}_c{code}"
    deck, _ = kick_deck(corner, band, code, frequency, name)
    _, cpu = blocks.run_spice(deck, corner.folder, name)
    waves = measure.read_wrdata(corner.folder / f"{name}.txt", ["v(lane)"])
    return phase_steps(waves["time"], waves["v(lane)"], corner.vdd / 2, frequency), cpu


def main():
    corner = blocks.corner_from_environment()
    tuning, cpu = blocks.measure_tuning(corner, SETTINGS, "kick_tuning")
    with ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(lambda setting: measure_kicks(corner, *setting, tuning[setting].frequency), SETTINGS))
    means = []
    for (band, code), (gains, more) in zip(SETTINGS, results):
        cpu += more
        means.append(float(numpy.mean(gains)))
        print(f"kp_b{band}_c{code} = {means[-1]:.4f}")
        for kick, gain in zip(KICKS_UI, gains):
            print(f"kp_b{band}_c{code}_{'lead' if kick > 0 else 'lag'}{abs(kick):g} = {gain:.4f}")
    mismatch = [abs(gains[pair] - gains[pair + 1]) / abs(numpy.mean(gains[pair:pair + 2])) * 100
                for gains, _ in results for pair in (0, 2)]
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
