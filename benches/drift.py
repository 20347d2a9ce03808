import dataclasses
import re

import blocks
import measure

ENDS = [(-40, 0.665), (-40, 0.735), (125, 0.665), (125, 0.735)]

# Held decks are timed in cycles of the fastest reference. Each starts from its operating point
# with the bias running, holds the lock point through the lead, then takes code 0 and code 32.
REFERENCE = 375e6
LEAD_CYCLES = 1.5
SLOT_CYCLES = 1.0
SETTLE_CYCLES = 0.4
END_RISE = 1.25  # a held band and code ran up to 18.6% faster at 125 C than at its lock condition (ff)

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


def margin_pct(bottom, top, target):
    """Storage reach left past target at one condition: negative when the rails fall short."""
    return min(top / target - 1, 1 - bottom / target) * 100


def drift_pct(frequency, locked):
    return (frequency / locked - 1) * 100


def span_pct(frequencies, locked):
    """The whole spread of the held frequencies, as a share of the locked one."""
    return (max(frequencies) - min(frequencies)) / locked * 100


# STEPPED DECK

@dataclasses.dataclass
class Held:
    frequency: float
    iref: float
    vring: float


def stepped_deck(corner, points, name, iref=None, step=None):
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
    step = step or blocks.TUNING_STEP.get(corner.name, blocks.TUNING_STEP["tt"])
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


def stepped(corner, points, name, iref=None, step=None):
    deck, stop = stepped_deck(corner, points, name, iref, step)
    _, cpu = blocks.run_spice(deck, corner.folder, name, needed=stop * 0.999)
    found = parse_stepped(corner.folder, name, len(points), corner.vdd)
    if step is not None:
        fastest = max(held.frequency for held in found)
        if blocks.steps_per_cycle(fastest, step) < blocks.STEPS_PER_CYCLE:
            raise RuntimeError(f"{name}: {fastest / 1e9:.4f} GHz read at {step * 1e12:.3g} ps, under "
                               f"{blocks.STEPS_PER_CYCLE} steps a cycle")
    return found, cpu


def hold_step(corner, pick):
    """A fiftieth of the fastest cycle that a hold at a band search's pick can reach at the ends, under the ring's cap."""
    return blocks.cycle_step(pick.high * END_RISE * blocks.PREDICTION_MARGIN, blocks.RING_MAX_STEP.get(corner.name))


def hold(corner, band, code, name, iref=None, step=None):
    """The lock point and both code rails: (lock, code 0, code 32), cpu seconds."""
    return stepped(corner, [(band, code), (band, 0), (band, blocks.CODES)], name, iref, step)


# LOCK POINTS

def conditions(corner):
    """The lock condition, the corner's own temperature and supply, and each of ENDS that differs from it,
    as [((temp, vdd), corner)], the lock condition first."""
    lock_condition = (header_temp(corner), corner.vdd)
    return [(lock_condition, corner)] + [((temp, vdd), condition_corner(corner, temp, vdd))
                                         for temp, vdd in ENDS if (temp, vdd) != lock_condition]


def hold_name(label, condition, lock_condition):
    temp, vdd = condition
    return f"drift_{label}_lock" if condition == lock_condition else f"drift_{label}_{temp}_{vdd}"


def end_rows(held):
    """((temp, vdd), (lock, code 0, code 32)) at each of ENDS, from the holds by condition."""
    return [((temp, vdd), held[temp, vdd]) for temp, vdd in ENDS]


# REPORT

def report(label, band, code, lock_condition, rows, prefix):
    """One lock point's table lines and figures; rows are ((temp, vdd), (lock, code 0, code 32)) at the ends.
    Returns (lines, [(name, value)], (drift, span, margin))."""
    (lock_temp, lock_vdd), (locked, bottom, top) = lock_condition
    lines = [f"# {label} band {band} code {code}: {locked.frequency / 1e9:.4f} GHz, iref {locked.iref * 1e6:.3f} uA, "
             f"vring {locked.vring:.4f} V at {lock_temp:g} C, {lock_vdd} V; rails {bottom.frequency / 1e9:.4f} to "
             f"{top.frequency / 1e9:.4f} GHz"]
    drifts, margins = [], []
    for (temp, vdd), (held, low, high) in rows:
        drifts.append(drift_pct(held.frequency, locked.frequency))
        margins.append(margin_pct(low.frequency, high.frequency, locked.frequency))
        lines.append(f"#   {temp} C {vdd} V: {held.frequency / 1e9:.4f} GHz, drift {drifts[-1]:+.2f}%, "
                     f"iref {held.iref * 1e6:.3f} uA ({drift_pct(held.iref, locked.iref):+.2f}%), vring {held.vring:.4f} V, "
                     f"margin {margins[-1]:+.2f}%")
    spread = span_pct([locked.frequency] + [held.frequency for _, (held, _, _) in rows], locked.frequency)
    worst = (max(drifts, key=abs), spread, min(margins))
    found = [(f"{prefix}drift_{label}_pct", f"{worst[0]:.3f}"), (f"{prefix}span_{label}_pct", f"{spread:.3f}"),
             (f"margin_{label}_pct", f"{worst[2]:.3f}")]
    return lines, found, worst


def figures(worsts, prefix):
    """The figures over the lock points from each report's (drift, span, margin)."""
    return [(f"{prefix}drift_pct", f"{max((drift for drift, _, _ in worsts), key=abs):.3f}"),
            (f"{prefix}span_pct", f"{max(spread for _, spread, _ in worsts):.3f}"),
            ("margin_pct", f"{min(margin for _, _, margin in worsts):.3f}")]
