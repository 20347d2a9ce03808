import math
import sys

import numpy

import blocks
import measure
import storage

BANDS = (0, blocks.BANDS - 1)
CODE = 16
STEP = 2e-3  # vring step, small enough to keep the loop linear
STEP_AT = 0.2e-9
STOP = 3.2e-9
TIME_STEP = 2e-12
SETTLE_BAND = 0.05  # of the step
DRAW_SHARE = 1 / 3  # replicas' mean draw at its largest, a third of the feed's supply current
PERIOD = 1 / 375e6  # the shortest reference period
SHIFT = 1e-3  # threshold offset for the dc sensitivities


def ring_levels(corner, band):
    """vicp and vring of the ring at the band and CODE, from its start deck."""
    name = f"ring_{band}"
    blocks.run_spice(storage.ring_start_deck(corner, band, CODE, name), corner.folder, name)
    state = storage.read_start(corner.folder / f"{name}.txt")
    return state["vicp"], state["vring"]


def feed_lines(corner, vicp, vring, draw):
    cells = " ".join(f"s{cell}" for cell in range(blocks.CODES))
    step = f"pwl(0 {vring:.7g} {STEP_AT:.4g} {vring:.7g} {STEP_AT + 20e-12:.4g} {vring + STEP:.7g})"
    return [blocks.preamble(corner, "* prism-lanes window feed loop"), "vdd vdd 0 {vdd}", "vfeed vdd_feed vdd 0",
            f"vvicp vicp 0 {vicp:.7g}", f"vvring vring 0 dc {vring:.7g} ac 1 {step}",
            *[f"vs{cell} s{cell} 0 {{vdd*{int(cell < CODE)}}}" for cell in range(blocks.CODES)],
            f"xfeed vicp vring vwin {cells} vdd_feed 0 storage_feed",
            *bank_load(corner.netlist.read_text()), f"idraw vwin 0 dc {draw:.6g}"]


def bank_load(text):
    """The bank's capacitors from vwin to vss, as lines to ground, so that the loop carries the bank's own decoupling."""
    lines = []
    for line in blocks.subckt_lines(text, "storage_bank")[1:-1]:
        words = line.split("$")[0].split()
        if len(words) >= 4 and words[0][0] in "cC" and {word.lower() for word in words[1:3]} == {"vwin", "vss"}:
            lines.append(f"{words[0]} vwin 0 {' '.join(words[3:])}")
    if not lines:
        raise RuntimeError("storage_bank has no capacitor from vwin to vss")
    return lines


def feed_current(corner, vicp, vring, name):
    lines = feed_lines(corner, vicp, vring, 0.0) + [".control", "op", "print i(vfeed) v(vwin)", f"echo {blocks.DONE}",
                                                     ".endc", ".end", ""]
    output, _ = blocks.run_spice("\n".join(lines), corner.folder, name)
    return abs(float(next(line for line in output.splitlines() if line.strip().startswith("i(vfeed)")).split("=")[1]))


def offset_sigma(corner, vicp, vring, draw, name):
    """Sigma of vwin's offset from the feed's own devices, from each one's dc sensitivity at storage.VT_SIGMA / sqrt(m)."""
    text = corner.netlist.read_text()
    devices = [device for instance, device in storage.feed_offsets(text, 1) if not instance]
    sizes = {line.split()[0]: storage.multiplier(line.split()) for line in blocks.subckt_lines(text, "storage_feed")[1:-1]
             if line.split() and line.split()[0] in devices}
    control = [".control", "op", "print v(vwin)"]
    for device in devices:
        probe = f"@n.xfeed.{device.lower()}[delvtrand]"
        control += [f"alter {probe} = {SHIFT:g}", "op", "print v(vwin)", f"alter {probe} = 0"]
    lines = feed_lines(corner, vicp, vring, draw) + control + [f"echo {blocks.DONE}", ".endc", ".end", ""]
    output, _ = blocks.run_spice("\n".join(lines), corner.folder, name)
    levels = [float(line.split("=")[1]) for line in output.splitlines() if line.strip().startswith("v(vwin)")]
    if len(levels) != len(devices) + 1:
        raise RuntimeError(f"{name}: {len(levels)} operating points of {len(devices) + 1}")
    shares = {device: (level - levels[0]) / SHIFT * storage.VT_SIGMA / sizes[device] ** 0.5
              for device, level in zip(devices, levels[1:])}
    return math.sqrt(sum(share ** 2 for share in shares.values())), shares


def loop_run(corner, vicp, vring, draw, name):
    lines = feed_lines(corner, vicp, vring, draw) + [
        ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
        "ac dec 40 1e6 1e11", f"wrdata {name}_ac.txt vr(vwin) vi(vwin)",
        f"tran {TIME_STEP:.3g} {STOP:.4g} 0 {TIME_STEP:.3g}", f"wrdata {name}_step.txt v(vwin) v(vring)",
        f"echo {blocks.DONE}", ".endc", ".end", ""]
    blocks.run_spice("\n".join(lines), corner.folder, name)
    ac = read_ac(corner.folder / f"{name}_ac.txt")
    step = measure.read_wrdata(corner.folder / f"{name}_step.txt", ["v(vwin)", "v(vring)"])
    return ac[:, 0], ac[:, 1] + 1j * ac[:, 2], step["time"], step["v(vwin)"]


def read_ac(path):
    """Frequency, real and imaginary part from a wrdata of one complex vector."""
    rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
    data = numpy.array([[float(value) for value in row] for row in rows])
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 10:
        raise RuntimeError(f"{path}: expected rows of frequency, real and imaginary part")
    return data


def phase_margin(frequency, closed):
    """Phase margin and unity-gain frequency of the loop gain T = H / (1 - H).

    vwin is the amplifier's own inverting input, so the feedback is unity and the closed loop
    from vring to vwin is H = T / (1 + T).
    """
    loop = closed / (1 - closed)
    magnitude = numpy.abs(loop)
    below = numpy.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not below.size:
        raise RuntimeError("the loop gain never falls through unity")
    index = below[0]
    share = math.log(magnitude[index]) / (math.log(magnitude[index]) - math.log(magnitude[index + 1]))
    unity = frequency[index] * (frequency[index + 1] / frequency[index]) ** share
    phase = numpy.unwrap(numpy.angle(loop))
    at = phase[index] + share * (phase[index + 1] - phase[index])
    return 180 + math.degrees(at), unity


def step_figures(time, vwin):
    """Overshoot in percent of the final move and the time from the step until vwin stays within SETTLE_BAND."""
    before = float(numpy.interp(STEP_AT, time, vwin))
    final = float(numpy.mean(vwin[time > STOP - 0.2e-9]))
    move = final - before
    if abs(move) < STEP / 2:
        raise RuntimeError(f"vwin moved {move * 1e3:.3f} mV for a {STEP * 1e3:.0f} mV step")
    after = time > STEP_AT
    overshoot = max(0.0, float(numpy.max((vwin[after] - final) / move)) * 100)
    outside = numpy.nonzero(after & (numpy.abs(vwin - final) > SETTLE_BAND * abs(move)))[0]
    if outside.size and outside[-1] + 1 >= len(time) - 1:
        return overshoot, math.inf
    settled = time[outside[-1] + 1] if outside.size else STEP_AT
    return overshoot, settled - STEP_AT


def main():
    corner = blocks.corner_from_environment()
    margins, settles, overshoots, sigmas = [], [], [], []
    for band in BANDS:
        vicp, vring = ring_levels(corner, band)
        supply = feed_current(corner, vicp, vring, f"feed_{band}")
        sigma, shares = offset_sigma(corner, vicp, vring, 0.0, f"offset_{band}")
        print(f"band {band}: vwin offset sigma by device, mV: " + ", ".join(f"{device} {share * 1e3:+.2f}"
                                                                          for device, share in shares.items()))
        print(f"offset_sigma_{band}_mv = {sigma * 1e3:.3f}")
        sigmas.append(sigma)
        for load, draw in (("idle", 0.0), ("loaded", DRAW_SHARE * supply)):
            frequency, closed, time, vwin = loop_run(corner, vicp, vring, draw, f"loop_{band}_{load}")
            margin, unity = phase_margin(frequency, closed)
            overshoot, settle = step_figures(time, vwin)
            offset = float(numpy.interp(STEP_AT, time, vwin)) - vring
            print(f"band {band}, {load}: vicp {vicp:.4f} V, vring {vring:.4f} V, feed {supply * 1e6:.1f} uA, "
                  f"draw {draw * 1e6:.1f} uA, vwin over vring {offset * 1e3:.2f} mV")
            print(f"phase_margin_{band}_{load}_deg = {margin:.1f}")
            print(f"unity_gain_{band}_{load}_ghz = {unity / 1e9:.3f}")
            print(f"overshoot_{band}_{load}_pct = {overshoot:.1f}")
            print(f"settle_{band}_{load}_ns = {settle * 1e9:.3f}")
            margins.append(margin)
            settles.append(settle)
            overshoots.append(overshoot)
    print(f"feed_offset_sigma_mv = {max(sigmas) * 1e3:.3f}")
    print(f"feed_phase_margin_deg = {min(margins):.1f}")
    print(f"feed_overshoot_pct = {max(overshoots):.1f}")
    print(f"feed_settle_ns = {max(settles) * 1e9:.3f}")
    print(f"feed_settle_periods = {max(settles) / PERIOD:.3f}")
    print(f"cpu_s = {blocks.children_cpu():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, StopIteration) as error:
        print(f"feed loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
