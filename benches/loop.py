import dataclasses
import math
import os
import re
import sys
from pathlib import Path

import numpy

import blocks
import kick
import measure

sys.path.insert(0, str(blocks.ROOT))

from model import loop as loop_model  # noqa: E402

CYCLES = 48
LAST = 16
START_ERROR_UI = 0.5
START_OFFSET = 2
DRIVER = "INVx4_ASAP7_75t_L"
# The fit and the transistor cycles share one step (fit_step), because the transistor ring
# slows as the step grows. MAX_STEP caps both where the phase buffers and the divider stall.
MAX_STEP = blocks.RING_MAX_STEP
SLOT_PROBE = "v(@xstore.slot_b)"
WINDOW_UI = 0.125
FIT_OFFSETS = (-12, -6, 0, 6, 12)  # wide enough for a lock code some codes off the tuning guess
FIT_CYCLES = 1
FIT_PROBES = "v(lane0) v(vring) i(vprobe)"
FIT_BANK = False  # the fit deck with the storage bank, else without it
FIT_FIRST_EDGE = 0.8e-9  # after the enable: with the detector enabled at the operating point, the bank found none
BANK_SETTLE = 0.4e-9  # before the enable
LOOP_SETTLE = 2e-9  # enable and reset held
SETTLED_START = ("ff",)  # the storage bank has no operating point of its own here

# START-UP TIMES
CALIBRATE = 0.2e-9  # one reference edge while the loop is held, for the driver delay
ENABLE = 0.5e-9
CALIBRATED = CALIBRATE + 1e-9 + 20e-12  # the calibration edge's return ends
# The divider leaves reset only after the calibration edge has returned. Its first edge comes 2 to 3
# output periods after the release, wherever the free ring's phase puts it, so the first reference
# edge, 0.5 UI ahead of it, then follows that return at any phase and reference.
RELEASE = CALIBRATED + 80e-12
# The detector's flop charges its arm node only while ref is low. At ss and 375 MHz a first edge
# 7 ps after the calibration edge's return left ref low for about 20 ps, the flop missed it, and
# dn stayed high for a whole reference period, so such a start is refused.
LOW_PHASE = 0.2e-9


@dataclasses.dataclass
class Oscillator:
    """Frequency and supply current of the ring's stages against vring, at one band."""
    volts: numpy.ndarray
    frequency: numpy.ndarray
    current: numpy.ndarray
    codes: numpy.ndarray
    step: float | None = None  # the fit's time step, which the transistor cycles take too

    def frequency_at(self, code):
        return float(numpy.polyval(numpy.polyfit(self.codes, self.frequency, 2), code))

    def lock_code(self, target):
        """The storage code whose fitted frequency is nearest the target."""
        return min(range(blocks.CODES + 1), key=lambda code: abs(self.frequency_at(code) - target))

    def step_hz(self, code):
        """Frequency change of one storage step at a code."""
        return self.frequency_at(code + 0.5) - self.frequency_at(code - 0.5)


# OSCILLATOR FIT

def fit_slot(fref, cycles=FIT_CYCLES):
    """One code's slot in the fit deck: the settling time, then whole reference cycles."""
    return blocks.SETTLE + cycles / fref


def fit_netlist(corner, band, codes, bank=True, detector=True, cycles=FIT_CYCLES):
    """The loop's top level with the storage cells held by sources, stepped through the codes, and the
    stages' supply current on a probe.

    The detector's two inputs share the reference, so every reference cycle brings the equal up
    and dn pulses of lock. Each pair fires the storage bank's window replica, which draws its
    charge from its own copy of the ring feed. The bank touches vring and vicp only with gates.
    The bank's own cell outputs go to nets of their own, and the divider is held in reset.
    Without the detector the pump's switches are held off and the reference is left out.
    """
    points = [(band, code) for code in codes]
    slot = fit_slot(corner.fref, cycles)
    stop = len(points) * slot + 0.1e-9
    held = {f"s{cell}": f"held{cell}" for cell in range(blocks.CODES)}
    dropped = set() if bank else {"storage_bank"}
    if not detector:
        dropped.add("pfd")
    circuit = []
    for line in blocks.top_lines(corner.netlist.read_text(), dropped):
        words = line.split()
        if words[0][0] in "xX" and words[-1].lower() == "ring_core":
            words = ["vring_core" if word == "vring" else word for word in words]
        if words[0][0] in "xX" and words[-1].lower() == "storage_bank":
            words = [held.get(word, word) for word in words]
        if words[0][0] in "xX" and words[-1].lower() == "pfd":
            words = ["ref" if word == "fb" else word for word in words]
        circuit.append(" ".join(words))
    edges = [(FIT_FIRST_EDGE + cycle / corner.fref, 0.5 / corner.fref) for cycle in range(int(stop * corner.fref) + 1)]
    if detector:
        reference = [*blocks.driver_supply("vdd_ref"), f"vref_source ref_source 0 {reference_source(edges, 1 / corner.fref)}",
                     f"xdriver 0 vdd_ref ref_source ref {DRIVER}", *blocks.driver_drains("xdriver")]
        enable = [f"vloop_en loop_en 0 pwl(0 0 {ENABLE:.6g} 0 {ENABLE + 20e-12:.6g} {{vdd}})", "vpreset preset 0 0"]
    else:
        reference = []
        enable = ["vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}"]
    lines = [blocks.preamble(corner, "* prism-lanes ring fit"), "vdd vdd 0 {vdd}", *reference,
             "vbias_en bias_en 0 {vdd}", "vbias_fast bias_fast 0 0", *enable,
             "vrst rst 0 {vdd}", *blocks.stepped_sources(points, slot),
             *circuit, "vprobe vring vring_core 0", "Cfb fb 0 {2f*cscale}", "Cdiv4 div4 0 {2f*cscale}"]
    if bank:
        lines += [f"C{net} {net} 0 {{2f*cscale}}" for net in ("stup", "stdn", "top", "bottom")]
    return lines, stop


def default_step(corner):
    return blocks.TUNING_STEP.get(corner.name, blocks.TUNING_STEP["tt"])


def fit_step(corner, pick, codes):
    """A fiftieth of the fit's fastest cycle, at its highest code, from the band search's code ends (blocks.Pick)."""
    return blocks.cycle_step(pick.frequency_at(max(codes)) * blocks.PREDICTION_MARGIN, MAX_STEP.get(corner.name))


def fit_control(corner, stop, name, probes, uic=False, step=None):
    step = step or default_step(corner)
    return [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
            f"tran {step:.3g} {stop:.6g} 0 {step:.3g}{' uic' if uic else ''}", f"wrdata {name}.txt {probes}",
            f"echo {blocks.DONE}", ".endc", ".end", ""]


def fit_bias_deck(corner, band, codes, name, cycles=FIT_CYCLES, step=None):
    """The fit deck's operating point without the storage bank, every node written."""
    lines, _ = fit_netlist(corner, band, codes, bank=False, cycles=cycles)
    step = step or default_step(corner)
    return "\n".join(lines + [blocks.RING_START] + fit_control(corner, step, name, "all", step=step))


def feed_deck(corner, code, bias, name, step):
    """The bank's window feed alone, with vicp and vring at the solved top level's and the cells at a code,
    at its operating point with every node written."""
    text = corner.netlist.read_text()
    feed = next((line.split("$")[0].split() for line in blocks.subckt_lines(text, "storage_bank")
                 if line.split("$")[0].split()[-1:] == ["storage_feed"]), None)
    if feed is None:
        raise RuntimeError("the storage bank has no storage_feed instance")
    nets = dict(zip(blocks.ports(text, "storage_feed"), feed[1:-1]))
    lines = [blocks.preamble(corner, "* prism-lanes window feed"), "vdd vdd 0 {vdd}",
             *(f"v{net} {nets[net]} 0 {bias[net]:.7g}" for net in ("vicp", "vring")),
             *(f"vs{cell} {nets[f's{cell}']} 0 {{vdd*{int(cell < code)}}}" for cell in range(blocks.CODES)),
             " ".join("0" if word == "vss" else word for word in feed)]
    return "\n".join(lines + fit_control(corner, step, name, "all", step=step))


def feed_start(corner, code, bias, name, step):
    """The window feed's nodes at its own operating point, named as in the top level, and cpu seconds.

    The whole bank has no operating point at ff and -40 C, and from rest its 2 pF decoupling
    on vwin took some 6 ns to charge through the feed, which then pulled on vring and vicp
    through the gates of the feed's amplifier and copy all through the fit's cycles. The feed
    alone solves, at ff from its own solution at 27 C: from the all-zero guess it failed at
    some vicp (0.4059 V, but not 0.40 or 0.41 V) with the 3.0 GHz lock point's vring.
    """
    deck, warm = blocks.warm_seeded(feed_deck(corner, code, bias, name, step), corner, name)
    _, cpu = blocks.run_spice(deck, corner.folder, name)
    cpu += warm
    _, state = blocks.read_state(corner.folder / f"{name}.txt", 0)
    bank = next((line.split()[0].lower() for line in blocks.top_lines(corner.netlist.read_text(), set())
                 if line.split()[-1:] == ["storage_bank"]), None)
    if bank is None:
        raise RuntimeError("the top level has no storage_bank instance")
    fixed = blocks.source_nodes(deck.split("\n"))
    return {f"{bank}.{node}": value for node, value in state.items() if node not in fixed}, cpu


def fit_bank_deck(corner, band, codes, name, bias, feed, cycles=FIT_CYCLES, step=None):
    """The storage bank settled in the solved top level, every node written at the end.

    Every node of the bias run starts at its value by uic, the window feed's at its own operating
    point (feed) and the rest of the bank's at 0, then run until just before the enable. The fit
    deck's own operating point failed at ff and -40 C with the bank's nodes free, even without a
    .ic line on them.
    """
    lines, _ = fit_netlist(corner, band, codes, cycles=cycles)
    lines += blocks.pinned_nodes(bias) + blocks.pinned_nodes(feed) + [line.replace("v(s", "v(held") for line in storage_state(codes[0], "")]
    return "\n".join(lines + fit_control(corner, BANK_SETTLE, name, "all", uic=True, step=step))


def ring_nodes(lines):
    """The nets and instance prefixes of the ring's stages and the phase buffers, which the fit deck leaves free."""
    nets, prefixes = set(), []
    for line in lines:
        words = line.lower().split()
        if words and words[0][0] == "x" and words[-1] in ("ring_core", "phase_buffer"):
            nets.update(words[1:-1])
            prefixes.append(words[0] + ".")
    nets -= {"vdd", "0", "vring_core", *(f"b{bit}" for bit in range(6))}
    return nets, tuple(prefixes)


def fit_deck(corner, band, codes, name, start=None, cycles=FIT_CYCLES, step=None):
    """The fit run, from its own operating point, or with every node but the ring's stages and phase
    buffers held at a settled start.

    The stages and buffers solve their own operating point with the ring's start values, as in
    the tuning deck, so the buffers' self-bias is not taken from a running ring.
    """
    lines, stop = fit_netlist(corner, band, codes, cycles=cycles)
    if start is None:
        lines += [line.replace("v(s", "v(held") for line in storage_state(codes[0], "")]
    else:
        nets, prefixes = ring_nodes(lines)
        lines += blocks.pinned_nodes({node: value for node, value in start.items() if node not in nets and not node.startswith(prefixes)})
    lines.append(blocks.RING_START)
    return "\n".join(lines + fit_control(corner, stop, name, FIT_PROBES, step=step))


def ring_fit_deck(corner, band, codes, name, cycles=FIT_CYCLES, detector=True, start=None, step=None):
    """The fit run without the storage bank, and without the detector too where detector is False, from
    its own operating point or held at the top level's settled start as fit_deck is.

    Only the nodes that the deck has are held, and none that a source sets.
    """
    lines, stop = fit_netlist(corner, band, codes, bank=False, detector=detector, cycles=cycles)
    if start is not None:
        nets, prefixes = ring_nodes(lines)
        own = {net for line in lines if line[:1] not in ("c", "C", ".", "*", "") for net in line.split()[1:]}
        own -= blocks.source_nodes(lines)
        inner = tuple(line.split()[0].lower() + "." for line in lines if line[:1] in ("x", "X"))
        lines += blocks.pinned_nodes({node: value for node, value in start.items()
                               if (node in own or node.startswith(inner)) and node not in nets and not node.startswith(prefixes)})
    return "\n".join(lines + [blocks.RING_START] + fit_control(corner, stop, name, FIT_PROBES, step=step))


def parse_fit(path, codes, vdd, slot=blocks.SLOT):
    """Frequency, vring and stage current of each code, averaged over its slot after the settling time and
    before the next code's 20 ps edge."""
    waves = measure.read_wrdata(path, ["v(lane0)", "v(vring)", "i(vprobe)"])
    time = waves["time"]
    if time[-1] < len(codes) * slot * 0.999:
        raise RuntimeError(f"{path}: the transient stopped at {time[-1]:.4g} s")
    volts, frequency, current = [], [], []
    for index in range(len(codes)):
        start, stop = index * slot + blocks.SETTLE - 20e-12, (index + 1) * slot - 20e-12
        window = (time >= start) & (time <= stop)
        frequency.append(measure.frequency(time, waves["v(lane0)"], vdd / 2, start, stop))
        volts.append(float(numpy.trapezoid(waves["v(vring)"][window], time[window]) / (time[window][-1] - time[window][0])))
        current.append(float(numpy.trapezoid(waves["i(vprobe)"][window], time[window]) / (time[window][-1] - time[window][0])))
    return Oscillator(numpy.array(volts), numpy.array(frequency), numpy.array(current), numpy.array(codes, dtype=float))


def fit_codes(lock):
    return sorted({min(blocks.CODES, max(0, lock + offset)) for offset in FIT_OFFSETS})


def run_fit(corner, band, codes, name, cycles=FIT_CYCLES, bank=True, detector=True, step=None):
    """One fit run, of the whole top level or without the storage bank (and the detector), written to
    name.txt. Returns cpu seconds."""
    needed = len(codes) * fit_slot(corner.fref, cycles)
    step = step or default_step(corner)
    cpu, start = 0.0, None
    if corner.name in SETTLED_START:
        # The bank's nodes are solved by a short run from rest, then held with the rest for the fit's own op.
        # The runs without the bank are held at the same start. The window feed starts that run at its own
        # op and is solved again at its end, because the run's uic start throws vring and vicp, which the
        # feed's amplifier then trails.
        deck, cpu = blocks.warm_seeded(fit_bias_deck(corner, band, codes, f"{name}_bias", cycles, step), corner, f"{name}_bias")
        _, more = blocks.run_spice(deck, corner.folder, f"{name}_bias")
        cpu += more
        at, bias = blocks.read_state(corner.folder / f"{name}_bias.txt", 0)
        feed, more = feed_start(corner, codes[0], bias, f"{name}_feed", step)
        cpu += more
        _, more = blocks.run_spice(fit_bank_deck(corner, band, codes, f"{name}_bank", bias, feed, cycles, step), corner.folder,
                                   f"{name}_bank", needed=BANK_SETTLE - step)
        cpu += more
        at, start = blocks.read_state(corner.folder / f"{name}_bank.txt", -1)
        if at < BANK_SETTLE - step:
            raise RuntimeError(f"{name}_bank: the settling run stopped at {at:.4g} s")
        feed, more = feed_start(corner, codes[0], start, f"{name}_feed_settled", step)
        cpu += more
        start |= feed

    if bank:
        deck = fit_deck(corner, band, codes, name, start, cycles, step)
    else:
        deck = ring_fit_deck(corner, band, codes, name, cycles, detector, start, step)
    _, more = blocks.run_spice(deck, corner.folder, name, needed=needed)
    return cpu + more


def measure_oscillator(corner, band, lock, name="fit", bank=FIT_BANK, pick=None):
    """The fit around a code. With the band search's pick, the fit steps at a fiftieth of its own fastest
    cycle (fit_step), else at the tuning step."""
    codes = fit_codes(lock)
    step = fit_step(corner, pick, codes) if pick is not None else default_step(corner)
    cpu = run_fit(corner, band, codes, name, bank=bank, step=step)
    oscillator = parse_fit(corner.folder / f"{name}.txt", codes, corner.vdd, fit_slot(corner.fref))
    oscillator.step = step
    if numpy.any(numpy.diff(oscillator.volts) <= 0) or numpy.any(numpy.diff(oscillator.frequency) <= 0):
        raise RuntimeError("vring and the frequency must both rise with the storage code")
    fewest = blocks.steps_per_cycle(float(oscillator.frequency.max()), step)
    if fewest < blocks.STEPS_PER_CYCLE:
        raise RuntimeError(f"{name}: {step * 1e12:.3g} ps steps leave {fewest:.2f} steps in its fastest cycle")
    return oscillator, cpu


def lock_oscillator(corner, band, guess, target, bank=FIT_BANK, pick=None):
    """The fitted oscillator and its lock code. The fit is run again around the lock code when that
    falls outside the fitted codes. pick: the band search's blocks.Pick, which sets the fit's step."""
    oscillator, cpu = measure_oscillator(corner, band, guess, bank=bank, pick=pick)
    lock = oscillator.lock_code(target)
    if not oscillator.codes.min() + 1 <= lock <= oscillator.codes.max() - 1:
        print(f"fit: lock code {lock} lies outside codes {oscillator.codes.min():g} to {oscillator.codes.max():g}, fitting again around it",
              flush=True)
        oscillator, more = measure_oscillator(corner, band, lock, "fit_again", bank, pick)
        cpu += more
        lock = oscillator.lock_code(target)
        if not oscillator.codes.min() <= lock <= oscillator.codes.max():
            raise RuntimeError(f"lock code {lock} still outside the fitted codes {oscillator.codes.tolist()}")
    if abs(oscillator.frequency_at(lock) - target) > abs(oscillator.step_hz(lock)):
        raise RuntimeError(f"band {band} reaches {oscillator.frequency_at(lock) / 1e9:.4f} GHz at code {lock}, "
                           f"over a step from {target / 1e9:.4f} GHz")
    return oscillator, lock, cpu


# DECKS

def storage_state(code, prefix="xdut."):
    """.ic lines that start the storage bank at a code: output, master and inverted slave of every cell."""
    lines = []
    for cell in range(blocks.CODES):
        high, low = ("vdd", "0") if cell < code else ("0", "vdd")
        lines.append(f".ic v({prefix}s{cell})={{{high}}} v({prefix}xstore.x{cell}.m)={{{high}}} v({prefix}xstore.x{cell}.sb)={{{low}}}")
    return lines


def start_code(lock):
    """The code two storage steps below the lock code, or above it at the bottom of the bank.

    Starting slow adds the frequency error to the lagging 0.5 UI step, so the error stays
    outside the window and the storage cells must step."""
    return lock - START_OFFSET if lock >= START_OFFSET else lock + START_OFFSET


def reference_source(edges, period):
    """PWL that falls at each edge time, so the kit driver gives a rising reference edge there."""
    points = ["0 {vdd}"]
    for at, width in edges:
        points += [f"{at:.6g} {{vdd}}", f"{at + 20e-12:.6g} 0", f"{at + width:.6g} 0", f"{at + width + 20e-12:.6g} {{vdd}}"]
    return "pwl(" + " ".join(points) + ")"


def reference_edges(first, fref, cycles):
    """The calibration edge, then a reference edge every period from first."""
    period = 1 / fref
    return [(CALIBRATE, 1e-9)] + [(first + cycle * period, period / 2) for cycle in range(cycles)]


def loop_netlist(corner, band, code, fref, edges, circuit=None):
    """The closed-loop netlist: the top level of the netlist, or the lines of circuit, with its nets named as the
    top's ports and the lanes loaded. Returns (lines, prefix of the top's inner nodes)."""
    lines = [blocks.preamble(corner, "* prism-lanes closed loop"),
             "vdd vdd 0 {vdd}", *blocks.driver_supply("vdd_ref"),
             f"vref_source ref_source 0 {reference_source(edges, 1 / fref)}",
             f"xdriver 0 vdd_ref ref_source ref {DRIVER}", *blocks.driver_drains("xdriver"),
             "vbias_en bias_en 0 {vdd}", "vbias_fast bias_fast 0 0",
             f"vloop_en loop_en 0 pwl(0 0 {ENABLE:.6g} 0 {ENABLE + 20e-12:.6g} {{vdd}})",
             "vpreset preset 0 0", f"vrst rst 0 pwl(0 {{vdd}} {RELEASE:.6g} {{vdd}} {RELEASE + 20e-12:.6g} 0)"]
    lines += [f"vb{bit} b{bit} 0 {{vdd*{(band >> bit) & 1}}}" for bit in range(6)]
    if circuit is None:
        nets = ["0" if port == "vss" else port for port in blocks.ports(blocks.TOP.read_text(), "prism_lanes")]
        lines += [f'.include "{blocks.TOP}"', f"xdut {' '.join(nets)} prism_lanes", *blocks.lane_loads()]
        lines += [blocks.RING_START.replace("v(p", "v(xdut.p"), *storage_state(code)]
        prefix = "xdut."
    else:
        bank = any(line.split()[-1:] == ["storage_bank"] for line in circuit)
        lines += [*circuit, *(storage_state(code, "") if bank else [])]
        prefix = ""
    lines += [f"C{net} {net} 0 {{2f*cscale}}" for net in ("div4", "stup", "stdn", "top", "bottom")]
    return lines, prefix


SETTINGS = ["set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]


def loop_lines(corner, band, code, fref, edges, circuit=None, start=None):
    """The closed-loop netlist, with every node in start held there at the operating point. Returns (lines, prefix)."""
    lines, prefix = loop_netlist(corner, band, code, fref, edges, circuit)
    if start:
        lines += blocks.pinned_nodes(start)
    return lines, prefix


def loop_output(corner, name, probes, prefix):
    """Commands that write a closed-loop run's waves and end it with the finish marker."""
    code_sum = " + ".join(f"v({prefix}s{cell})" for cell in range(blocks.CODES))
    probes = " ".join(probe.replace("@", prefix) for probe in probes)
    return [f"let code = ({code_sum}) / {corner.vdd}", f"wrdata {name}.txt v(ref) v(fb) i(vdd) code {probes}",
            "let points = length(time)", "echo POINTS $&points", f"echo {blocks.DONE}"]


def loop_deck(corner, band, code, fref, edges, stop, step, name, probes, circuit=None, start=None):
    """A closed-loop deck for a batch run."""
    lines, prefix = loop_lines(corner, band, code, fref, edges, circuit, start)
    lines += [".control", *SETTINGS, f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", *loop_output(corner, name, probes, prefix),
              ".endc", ".end", ""]
    return "\n".join(lines)


def without_bank(lines, code):
    """Deck lines with the storage bank's instance and .ic lines taken out, its cell outputs on sources at the
    code, and the loads of nets that nothing else then touches dropped."""
    kept = [line for line in lines if line.split()[-1:] != ["storage_bank"] and not (line.startswith(".ic") and "xstore." in line)]
    kept += [f"vs{cell} s{cell} 0 {{vdd*{int(cell < code)}}}" for cell in range(blocks.CODES)]
    touched = {net for line in kept if line[:1] not in ("c", "C", ".", "*") for net in line.split()[1:]}
    return [line for line in kept if line[:1] not in ("c", "C") or line.split()[1] in touched]


def fixed_nodes(lines):
    """Nodes that a deck sets itself by its own .ic lines, and nodes that only a voltage source touches.

    Such a node has no entry of its own in the KLU matrix, so a .ic line on it stops the run
    (the divider's rst in the behavioural deck). Every other source node stays in the state:
    under uic a capacitor to an unlisted supply would start with the supply at 0.
    """
    nodes = {node.lower() for line in lines if line.startswith(".ic") for node in re.findall(r"v\(([^)]+)\)", line)}
    sources = {word.lower() for line in lines if line[:1] in ("v", "V") for word in line.split()[1:3]}
    others = {word.lower() for line in lines if line[:1] not in ("v", "V", ".", "*", "") for word in line.split()[1:]}
    return nodes | (sources - others)


def held_source(line):
    """A source line held at its value at time 0: the loop enable low, the divider in reset."""
    words = line.split()
    if words[:1] in (["vloop_en"], ["vrst"]):
        return f"{words[0]} {words[1]} {words[2]} {line.split('pwl(0 ', 1)[1].split()[0]}"
    return line


def loop_start(corner, band, code, fref, step, name, circuit):
    """The operating point of a closed-loop deck, as the node voltages to hold there.

    The storage bank has no operating point of its own at ff and -40 C, so it is settled as in
    the fit deck: the top level is solved without it, then every node starts there by uic, the
    window feed at its own operating point and the rest of the bank at rest with its cells at
    the code, and runs until just before the enable with the reference held. The feed is then
    solved again at the settled vicp and vring. The ring's stages and phase buffers are left
    to solve their own operating point in the run.
    """
    lines = without_bank(loop_netlist(corner, band, code, fref, [], circuit)[0], code)
    control = [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    deck = lines + control + [f"tran {step:.6g} {step:.6g} 0 {step:.6g}", f"wrdata {name}_bias.txt all", f"echo {blocks.DONE}",
                              ".endc", ".end", ""]
    deck, cpu = blocks.warm_seeded("\n".join(deck), corner, f"{name}_bias")
    _, more = blocks.run_spice(deck, corner.folder, f"{name}_bias")
    cpu += more
    _, bias = blocks.read_state(corner.folder / f"{name}_bias.txt", 0)
    feed, more = feed_start(corner, code, bias, f"{name}_feed", step)
    cpu += more

    lines, _ = loop_netlist(corner, band, code, fref, [], circuit)
    own = fixed_nodes(lines)
    lines = [held_source(line) for line in lines] + blocks.pinned_nodes({node: value for node, value in (bias | feed).items()
                                                                         if node not in own})
    deck = lines + control + [f"tran {step:.6g} {LOOP_SETTLE:.6g} 0 {step:.6g} uic", f"wrdata {name}_bank.txt all",
                              f"echo {blocks.DONE}", ".endc", ".end", ""]
    _, more = blocks.run_spice("\n".join(deck), corner.folder, f"{name}_bank", needed=LOOP_SETTLE - step)
    cpu += more
    at, settled = blocks.read_state(corner.folder / f"{name}_bank.txt", -1)
    if at < LOOP_SETTLE - step:
        raise RuntimeError(f"{name}_bank: the settling run stopped at {at:.4g} s")
    feed, more = feed_start(corner, code, settled, f"{name}_feed_settled", step)
    cpu += more

    nets, prefixes = ring_nodes(circuit)
    start = {node: value for node, value in (settled | feed).items()
             if node not in own and node not in nets and not node.startswith(prefixes)}
    return start, cpu


def rule_step(fref, limit):
    # Tout/50 floored to 10 fs: a step that divides the reference half period exactly lands a sum of
    # steps just short of an edge, and ngspice then takes a step of about 1e-17 s.
    step = min(1 / (blocks.DIVIDE * fref) / 50, limit)
    return math.floor(step * 1e14 + 1e-6) / 1e14


def transistor_step(corner, oscillator):
    """The transistor cycles' step: the fit's, which a fiftieth of the fit's fastest cycle sets."""
    if oscillator.step is None:
        raise RuntimeError("the fit gave no step for the transistor cycles")
    return oscillator.step


def flat_top(corner):
    """The whole top level opened into its blocks, with the ring's start values and the detector in reset."""
    return blocks.top_lines(corner.netlist.read_text(), set()) + [blocks.RING_START, kick.PFD_RESET]


def first_edge(corner, fref, path):
    """Source time of the first reference edge from a run without reference edges: 0.5 output UI ahead of the
    first divider edge after reset, less the driver delay that the calibration edge shows."""
    fout, half = blocks.DIVIDE * fref, corner.vdd / 2
    waves = measure.read_wrdata(path, ["v(ref)", "v(fb)"])
    reference = measure.crossings(waves["time"], waves["v(ref)"], half)
    feedback = measure.crossings(waves["time"], waves["v(fb)"], half)
    feedback = feedback[feedback > RELEASE]
    if len(reference) != 1 or not len(feedback):
        raise RuntimeError(f"the open-loop run gave {len(reference)} calibration edges and {len(feedback)} divider edges")
    driver = reference[0] - CALIBRATE
    target = feedback[0] - START_ERROR_UI / fout
    if CALIBRATED < target - driver < CALIBRATED + LOW_PHASE:
        raise RuntimeError(f"the first divider edge at {feedback[0]:.4g} s leaves ref a short low phase after the calibration edge")
    if target < ENABLE + 0.3e-9:
        raise RuntimeError(f"the first divider edge at {feedback[0]:.4g} s leaves no room after the loop enable")
    if target - driver <= CALIBRATED:
        raise RuntimeError(f"the first divider edge at {feedback[0]:.4g} s comes before the calibration edge ends")
    return target - driver


def pwl_values(text, vdd):
    """The numbers of a PWL source text, as alter takes them."""
    return text.removeprefix("pwl(").removesuffix(")").replace("{vdd}", f"{vdd:.10g}")


def aligned_script(corner, fref, cycles, name, step, probes, prefix):
    """The closed run as ngspice commands, its reference edges placed while the run is paused.

    The run pauses just after the calibration edge starts to return, forks, and the copy runs on
    without reference edges to the first divider edge after reset. The paused run then takes the
    edges and goes on. The pause must come before the calibration edge's end, 20 ps later: ngspice
    looks up a PWL source's next breakpoint only when the run reaches its pending one, so that end
    is what makes the new edges' corners breakpoints. The pauses test node voltages, because a
    pause on time adds a breakpoint and moves every later ring edge by about 30 fs.
    """
    fout, half = blocks.DIVIDE * fref, corner.vdd / 2
    latest = RELEASE + (blocks.DIVIDE + 4) / fout + 0.3e-9
    longest = latest + (cycles + 0.3) / fref

    def look_ahead(spice):
        status = 1
        try:
            spice.command("delete all")
            spice.command(f"stop when v(fb) > {half:.6g}")
            spice.command(f"stop when time > {latest:.6g}")
            spice.command("resume")

            spice.command(f"wrdata {name}_align.txt v(ref) v(fb)")
            status = 0
        finally:
            Path(f"{name}_align.log").write_text("\n".join(spice.lines) + "\n")
            os._exit(status)

    def script(spice):
        spice.command(f"source {name}.cir")
        for line in SETTINGS:
            spice.command(line)
        low = 0.01 * corner.vdd
        spice.command(f"stop when v(ref_source) < {low:.6g}")
        spice.command(f"tran {step:.6g} {longest:.6g} 0 {step:.6g}")
        spice.command("delete all")
        spice.command(f"stop when v(ref_source) > {low:.6g}")
        spice.command("resume")
        paused = spice.last("time")
        if not CALIBRATE + 1e-9 <= paused < CALIBRATED:
            raise RuntimeError(f"the run paused at {paused:.6g} s, not on the calibration edge's return")

        ahead = os.fork()
        if ahead == 0:
            look_ahead(spice)
        _, status = os.waitpid(ahead, 0)
        if os.waitstatus_to_exitcode(status) != 0:
            raise RuntimeError("the run ahead to the first divider edge failed")

        first = first_edge(corner, fref, f"{name}_align.txt")
        edges = reference_edges(first, fref, cycles + 1)
        spice.command("delete all")
        spice.alter("@vref_source[pwl]", pwl_values(reference_source(edges, 1 / fref), corner.vdd).split())
        spice.command(f"stop when time > {first + (cycles + 0.3) / fref:.6g}")
        spice.command("resume")
        for line in loop_output(corner, name, probes, prefix):
            spice.command(line)

    return script


def run_loop(corner, band, code, fref, cycles, name, step, probes=(), circuit=None):
    """The closed loop over a number of reference cycles in one run, the first reference edge 0.5 output UI ahead of
    the first divider edge after reset. Returns (waves, source time of the first edge, cpu seconds, deck).

    The loop is enabled before that divider edge, as in the closed run, so that the pull of the
    pump enable on the master gate is part of where it falls.
    """
    settled = circuit is not None and corner.name in SETTLED_START
    start, cpu_start = loop_start(corner, band, code, fref, step, name, circuit) if settled else (None, 0.0)
    lines, prefix = loop_lines(corner, band, code, fref, [(CALIBRATE, 1e-9)], circuit, start)
    (corner.folder / f"{name}.cir").write_text("\n".join(lines + [".end", ""]))
    output, returncode, cpu, wall = blocks.run_session(corner.folder, name, aligned_script(corner, fref, cycles, name, step,
                                                                                            probes, prefix))
    if returncode != 0:
        blocks.check_run(name, output, returncode)
    first = first_edge(corner, fref, corner.folder / f"{name}_align.txt")
    stop = first + (cycles + 0.3) / fref
    blocks.check_run(name, output, returncode, needed=stop - 0.1e-9)
    print(f"{name}: {cpu:.1f} s cpu, {wall:.1f} s wall", flush=True)
    cpu += cpu_start

    # The batch deck of the same run, for the record and the transistor count.
    deck = loop_deck(corner, band, code, fref, reference_edges(first, fref, cycles + 1), stop, step, name, probes, circuit, start)
    (corner.folder / f"{name}.sp").write_text(deck)

    names = ["v(ref)", "v(fb)", "i(vdd)", "code", *(probe.replace("@", prefix) for probe in probes)]
    waves = measure.read_wrdata(corner.folder / f"{name}.txt", names)
    if waves["time"][-1] < stop - 0.1e-9:
        raise RuntimeError(f"{name}: the transient stopped at {waves['time'][-1]:.4g} s of {stop:.4g} s")
    waves["fb"] = waves.pop("v(fb)")
    for probe in probes:
        waves[probe] = waves.pop(probe.replace("@", prefix))
    return waves, first, cpu, deck


def closed_loop(corner, band, code, fref, cycles, name, step, probes=(), circuit=None):
    """Aligned closed-loop run of a number of reference cycles.

    Returns (waves, reference edges, phase errors in output UI, codes at the reference edges, cpu seconds, deck).
    """
    fout, half = blocks.DIVIDE * fref, corner.vdd / 2
    waves, first, cpu, deck = run_loop(corner, band, code, fref, cycles, name, step, probes, circuit)
    time = waves["time"]
    reference = measure.crossings(time, waves["v(ref)"], half)
    reference = reference[reference > first][:cycles]
    if len(reference) < cycles:
        raise RuntimeError(f"only {len(reference)} reference edges in {name}")
    errors = measure.phase_errors_ui(reference, measure.crossings(time, waves["fb"], half), fout)
    if len(errors) < cycles:
        raise RuntimeError(f"only {len(errors)} of {cycles} reference edges in {name} found a divider edge")
    codes = numpy.rint(numpy.interp(reference, time, waves["code"])).astype(int)
    return waves, reference, errors, codes, cpu, deck


# MODEL

def model_parameters(corner, band, lock, frequency, step_hz):
    """The model at the lock point: Kp from a lead kick of the start error, the pump's Rh Cp, the step, the nominal window."""
    fref = corner.fref
    before = blocks.children_cpu()
    kp, _ = kick.measure_kp(corner, band, lock, frequency, kicks=(START_ERROR_UI,), name="kick")
    cpu = blocks.children_cpu() - before
    parameters = loop_model.LoopParameters(fref=fref, kp=kp, rc_s=blocks.pump_rc(corner.netlist.read_text(), *blocks.corner_scales()),
                                           step_ui=step_hz / fref, window_ui=WINDOW_UI, lock_code=lock)
    return parameters, cpu


def slot_phase(reference, waves, fref, half, slot=8):
    """First reference cycle whose decision falls in a step slot: slot_b low in the middle of the cycle."""
    low = [index for index in range(min(slot, len(reference)))
           if numpy.interp(reference[index] + 0.5 / fref, waves["time"], waves[SLOT_PROBE]) < half]
    if len(low) != 1:
        raise RuntimeError(f"{len(low)} step slots in the first {slot} reference cycles")
    return low[0]


def model_trajectory(parameters, start_error_ui, code, cycles, phase, drift_ui):
    """The model's error at each reference edge. drift_ui(code) is the output's advance over one reference
    cycle at a code, in output UI, from the measured frequency, so the lock code's own residual is kept."""
    model = loop_model.Loop(parameters, start_error_ui, code, phase)
    errors = [model.error]
    for _ in range(cycles - 1):
        errors.append(model.advance(drift_ui))
    return numpy.array(errors)


def trajectory_error_pct(measured, modelled, step):
    measured, modelled = numpy.asarray(measured, dtype=float), numpy.asarray(modelled, dtype=float)
    if measured.shape != modelled.shape or measured.size == 0:
        raise ValueError(f"trajectories of {measured.size} and {modelled.size} cycles")
    return float(numpy.max(numpy.abs(measured - modelled)) / abs(step) * 100)


def main():
    corner = blocks.corner_from_environment()
    if corner.fref is None:
        raise RuntimeError("SIGNOFF_FREF is unset: the loop bench runs at a row's reference frequency")
    fref, half = corner.fref, corner.vdd / 2
    fout = blocks.DIVIDE * fref
    pick = blocks.band_search(corner, fout)
    band, guess, cpu_tuning = pick.band, pick.code, pick.cpu
    oscillator, lock, cpu_fit = lock_oscillator(corner, band, guess, fout, pick=pick)
    code = start_code(lock)
    parameters, cpu_kick = model_parameters(corner, band, lock, oscillator.frequency_at(lock), oscillator.step_hz(lock))
    # As one instance the top level finds no operating point at ff; opened, its bank is settled first.
    opened = flat_top(corner) if corner.name in SETTLED_START else None
    waves, reference, errors, codes, cpu_loop, deck = closed_loop(corner, band, code, fref, CYCLES, "loop",
                                                                  transistor_step(corner, oscillator), probes=[SLOT_PROBE],
                                                                  circuit=opened)
    window = (reference[-LAST] - 0.5 / fref, reference[-1] + 0.5 / fref)
    transistors = blocks.transistor_count(corner.netlist.read_text() + "\n" + blocks.TOP.read_text(), deck)
    phase = slot_phase(reference, waves, fref, half)
    modelled = model_trajectory(parameters, errors[0], code, CYCLES, phase, lambda step: (oscillator.frequency_at(step) - fout) / fref)

    print(f"band = {band}")
    print(f"lock_code = {lock}")
    print(f"start_code = {code}")
    print(f"start_error_ui = {errors[0]:.4f}")
    print(f"lock_error_ui = {measure.lock_error_ui(errors, LAST):.4f}")
    print(f"static_error_ui = {float(numpy.mean(errors[-LAST:])):.4f}")
    print(f"final_code = {codes[-1]}")
    print(f"steps_last16 = {measure.steps_in_window(codes, LAST)}")
    print(f"power_mw = {measure.average_power(waves['time'], waves['i(vdd)'], corner.vdd, *window) * 1e3:.4f}")
    print(f"model_error_pct = {trajectory_error_pct(errors, modelled, errors[0]):.3f}")
    print(f"kp = {parameters.kp:.4f}")
    print(f"rc_ns = {parameters.rc_s * 1e9:.4f}")
    print(f"window_ui = {parameters.window_ui:.4f}")
    print(f"slot_phase = {phase}")
    print(f"transistors = {transistors}")
    print(f"cpu_s = {cpu_tuning + cpu_fit + cpu_kick + cpu_loop:.1f}")
    print(f"loop_cpu_s = {cpu_loop:.1f}")
    print("note: window_ui is the nominal 1/8 UI, not a measurement of the storage bank")
    with open(corner.folder / "errors.csv", "w") as trajectory:
        trajectory.write("cycle,time_s,error_ui,code,model_ui\n")
        for cycle, (at, error, step, model) in enumerate(zip(reference, errors, codes, modelled)):
            trajectory.write(f"{cycle},{at:.6e},{error:.5f},{step},{model:.5f}\n")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
