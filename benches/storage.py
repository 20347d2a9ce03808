import dataclasses
import re
from pathlib import Path

import numpy

import blocks
import measure

LOCK_REFERENCES = {"4g5": 375e6, "3g0": 250e6}
TOP_POINT = "4g5"  # its runs take the top rail, preset and the up edge in a slot; the other's the bottom rail
KP_TARGET = 0.25
DRIVER = "INVx4_ASAP7_75t_L"

# Every run clocks the bank at a 1.6 ns reference, faster than the 375 MHz limit, so each half
# cycle is shorter than in use. The window does not depend on the reference period.
PERIOD = 1.6e-9
START = 0.6e-9  # ring and vwin settle before the first reference edge
BANK_SETTLE = 0.4e-9  # the bank from its warm state at ff, as in the loop's fit
PFD_DELAY = 50e-12  # earlier pulse edge after the reference edge
RESET_DELAY = 80e-12  # both pulses fall this long after the later edge
PRESET_DELAY = 150e-12  # preset moves after the reference edge, as a register output would
EDGE = 20e-12
# Caps under the rule's step, untried at larger steps since the drivers' drain capacitance
MAX_STEP = {"ss": 4e-12, "ff": 4e-12}
SLOT_COUNTER = 5  # counter at the start, so that cycles 2 and 10 are step slots
ESTIMATE_LEAD = 1.25  # times Tout/8: past the window's upper limit, so the estimate run decides
BRACKET = 1e-12  # sweep offset on each side of the estimated window edge
BURST_UI = 0.3  # a lead far outside the window
CLEAN = (0.25, 0.75)  # an output between these fractions of vdd is undecided
SAMPLE_BEFORE = 20e-12  # code and flags are read this long before the next reference edge
TIE_SPAN = 3e-12  # requests closer than this feed the window estimate
DEADBAND = 0.3e-12  # either decision is right this close to the window edge
PRESET_CODE = 16
FAILURES = ("edge", "slot", "preset", "rail")

DFFS = {"xaup": ("win_up", "win_up_b"), "xadn": ("win_dn", "win_dn_b"), "xcmu": ("cmd_up", "cmd_up_b"),
        "xcmd": ("cmd_dn", "cmd_dn_b"), "xc0": ("count0", "count0_b"), "xc1": ("count1", "count1_b"),
        "xc2": ("count2", "count2_b")}
REQUESTS = ["v(xbank.req_u1)", "v(xbank.req_u2)", "v(xbank.req_d1)", "v(xbank.req_d2)"]
PROBES = ["v(ref)", "v(up)", "v(dn)", "v(stup)", "v(stdn)", "v(top)", "v(bottom)", "v(xbank.vwin)", "v(vicp)", "v(vring)",
          "code", "bubbles", "undecided", *REQUESTS]


@dataclasses.dataclass
class Cycle:
    lead: float  # seconds, positive when up leads dn
    check: str = "slot"  # the failure count that this cycle's errors go to
    preset: bool = False


# Every run opens with an equal pulse pair, judged as any other cycle. Before the first firing
# vwin sits 3 to 5 mV under its level at the firings that follow, which moves that cycle's
# window by about 0.1 ps (ff, 4.5 GHz).
PRIME = Cycle(0.0)


# DECK

def falling_pulses(spans):
    """A source at vdd that drops to 0 over each (start, stop); a kit inverter turns it into pulses."""
    points = ["0 {vdd}"]
    for start, stop in spans:
        points += [f"{start:.7g} {{vdd}}", f"{start + EDGE:.7g} 0", f"{stop:.7g} 0", f"{stop + EDGE:.7g} {{vdd}}"]
    return "pwl(" + " ".join(points) + ")"


def cycle_starts(count):
    return [START + index * PERIOD for index in range(count)]


def pulse_spans(cycles):
    """Up and dn spans as the PFD makes them: the later edge |lead| after the earlier one, and a common fall."""
    up, dn = [], []
    for start, cycle in zip(cycle_starts(len(cycles)), cycles):
        early = start + PFD_DELAY
        late = early + abs(cycle.lead)
        stop = late + RESET_DELAY
        up.append((early if cycle.lead >= 0 else late, stop))
        dn.append((late if cycle.lead >= 0 else early, stop))
    return up, dn


def preset_spans(cycles):
    spans, opened = [], None
    for start, cycle in zip(cycle_starts(len(cycles)), cycles):
        if cycle.preset and opened is None:
            opened = start + PRESET_DELAY
        elif not cycle.preset and opened is not None:
            spans.append((opened, start + PRESET_DELAY))
            opened = None
    if opened is not None:
        spans.append((opened, START + (len(cycles) + 1) * PERIOD))
    return spans


def cell_state(code):
    return [f".ic v(s{cell})={'{vdd}' if cell < code else '0'} v(xbank.x{cell}.sb)={'0' if cell < code else '{vdd}'}"
            for cell in range(blocks.CODES)]


def latch_state():
    """.ic line for the hold latches, cleared as preset leaves them.

    Between pulses up, dn and clear are all low, so each latch holds either state, and one
    latch set with the other clear is also a DC solution of the bank.
    """
    return [".ic v(xbank.up_hold)=0 v(xbank.up_hold_b)={vdd} v(xbank.dn_hold)=0 v(xbank.dn_hold_b)={vdd}"]


def flop_state(counter):
    """.ic lines for the flip-flops with the slot counter at a value and every other one cleared.

    ref is low at the start, so the first counter stage and any stage clocked by a low
    count_b output have an open master, which then holds d, the stage's own qb.
    """
    bits = {f"xc{bit}": (counter >> bit) & 1 for bit in range(3)}
    clocks = {"xc0": 0, "xc1": 1 - bits["xc0"], "xc2": 1 - bits["xc1"], "xcmu": 1, "xcmd": 1}
    level = {1: "{vdd}", 0: "0"}
    lines = []
    for name, (q, qb) in DFFS.items():
        bit = bits.get(name, 0)
        clock = clocks.get(name)
        master = 1 - bit if name in bits and clock == 0 else bit
        line = (f".ic v(xbank.{q})={level[bit]} v(xbank.{qb})={level[1 - bit]} v(xbank.{name}.s)={level[1 - bit]} "
                f"v(xbank.{name}.m)={level[master]} v(xbank.{name}.mn)={level[1 - master]} v(xbank.{name}.mf)={level[master]}")
        if clock is not None:
            line += f" v(xbank.{name}.clkb)={level[1 - clock]}"
        lines.append(line)
    return lines


def bank_state(code, counter):
    """.ic lines for the cells at a code, the slot counter at a value and every other flip-flop cleared."""
    return cell_state(code) + flop_state(counter)


def ring_loads():
    """The phase buffers, tap and divider that load the ring in the top level.

    The divider is held in reset, as in the tuning deck. Its clock input still loads the tap.
    """
    lines = ["xtap p0 clk vdd 0 phase_buffer", "xdiv clk rst fb div4 vdd 0 divider", "vrst rst 0 {vdd}",
             "Cfb fb 0 {2f*cscale}", "Cdiv4 div4 0 {2f*cscale}"]
    for phase in range(8):
        lines += [f"xlane{phase} p{phase} lane{phase} vdd 0 phase_buffer", f"Clane{phase} lane{phase} 0 {{20f*cscale}}"]
    for phase in range(1, 8):
        lines += [f"xdummy{phase} p{phase} dummy{phase} vdd 0 phase_buffer", f"Cdummy{phase} dummy{phase} 0 {{1f*cscale}}"]
    return lines


def band_bits(band):
    return [f"vb{bit} b{bit} 0 {{vdd*{(band >> bit) & 1}}}" for bit in range(6)]


def ring_part():
    return ["xbias en 0 iref vdd 0 bias", f"xring {blocks.RING_PORTS} ring", *ring_loads()]


def storage_netlist(corner, band, cycles, ring=None):
    """The bench netlist; with ring, sources at its vicp and vring in place of the bias, ring and their loads."""
    up, dn = pulse_spans(cycles)
    reference = [(start, start + PERIOD / 2) for start in cycle_starts(len(cycles))]
    cells = " ".join(f"s{cell}" for cell in range(blocks.CODES))
    lines = [blocks.preamble(corner, "* prism-lanes storage bank"),
             "vdd vdd 0 {vdd}", *blocks.driver_supply("vdd_drive"), "ven en 0 {vdd}", "ven_source en_source 0 0",
             *band_bits(band), *(ring_part() if ring is None else [f"v{net}_source {net} 0 {ring[net]:.7g}" for net in ("vicp", "vring")]),
             f"vref_source ref_source 0 {falling_pulses(reference)}",
             f"vup_source up_source 0 {falling_pulses(up)}",
             f"vdn_source dn_source 0 {falling_pulses(dn)}",
             f"vpreset_source preset_source 0 {falling_pulses(preset_spans(cycles))}",
             f"xref_driver 0 vdd_drive ref_source ref {DRIVER}",
             f"xup_driver 0 vdd_drive up_source up {DRIVER}",
             f"xdn_driver 0 vdd_drive dn_source dn {DRIVER}",
             f"xpreset_driver 0 vdd_drive preset_source preset {DRIVER}",
             f"xen_driver 0 vdd_drive en_source loop_en {DRIVER}",
             *[line for driver in ("xref", "xup", "xdn", "xpreset", "xen") for line in blocks.driver_drains(f"{driver}_driver")],
             f"xbank up dn ref loop_en preset vicp vring b0 b1 b2 b3 b4 b5 {cells} stup stdn top bottom vdd 0 storage_bank"]

    # top-level loads: wire on every cell output, the logic's inputs on the flags
    lines += [f"Cw_s{cell} s{cell} 0 {{0.15f*cscale}}" for cell in range(blocks.CODES)]
    lines += [f"C{net} {net} 0 {{2f*cscale}}" for net in ("stup", "stdn", "top", "bottom")]
    return lines


def start_deck(corner, band, code, cycles, name):
    """The storage deck's operating point with the ring started and the cells at the code, every node written.

    The flip-flops are left free here. With their .ic lines the operating point failed at ff and
    -40 C (gmin and source stepping, then the transient operating point), and a 1 TOhm node
    shunt broke the ring's operating point there, even in the tuning deck.
    """
    lines = storage_netlist(corner, band, cycles) + [blocks.RING_START, *cell_state(code), *latch_state()]
    return "\n".join(lines + start_control(corner, name))


def deck_step(corner, fastest=None):
    """A fiftieth of the ring's cycle at fastest (Hz), under the corner's cap; 4 ps without it."""
    if fastest is None:
        return MAX_STEP.get(corner.name, 4e-12)
    return blocks.cycle_step(fastest, MAX_STEP.get(corner.name))


def start_control(corner, name):
    step = deck_step(corner)
    return [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
            f"tran {step:.6g} {step:.6g} 0 {step:.6g}", f"wrdata {name}.txt all", f"echo {blocks.DONE}",
            ".endc", ".end", ""]


def ring_start_deck(corner, band, code, name):
    """The ring's part of the start, with the cells as sources at the code, as in the tuning deck."""
    lines = [blocks.preamble(corner, "* prism-lanes storage bank, ring start"), "vdd vdd 0 {vdd}", "ven en 0 {vdd}",
             *band_bits(band), *[f"vs{cell} s{cell} 0 {{vdd*{int(cell < code)}}}" for cell in range(blocks.CODES)],
             *ring_part(), blocks.RING_START]
    return "\n".join(lines + start_control(corner, name))


def bank_start_deck(corner, band, code, cycles, name, ring):
    lines = storage_netlist(corner, band, cycles, ring) + cell_state(code) + latch_state()
    return "\n".join(lines + start_control(corner, name))


def read_start(path):
    """Node voltages at time 0 from a start deck's wrdata of every vector; device-internal nodes and branches are left out."""
    at, state = blocks.read_state(path, 0)
    if at != 0:
        raise RuntimeError(f"{path}: the first row is at {at} s, not at 0")
    return state


def storage_deck(corner, band, code, cycles, name, start, fastest=None):
    """The storage run from a solved start: every node held at it by .ic, the flip-flops at the counter state."""
    stop = START + len(cycles) * PERIOD
    step = deck_step(corner, fastest)
    flops = flop_state(SLOT_COUNTER)
    exclude = {node.lower() for line in flops for node in re.findall(r"v\(([^)]+)\)", line)}
    lines = storage_netlist(corner, band, cycles) + blocks.pinned_nodes(start, exclude) + flops
    return "\n".join(lines + run_control(corner, stop, name, step)), stop


def run_control(corner, stop, name, step=None):
    step = step or deck_step(corner)
    high = [f"(v(s{cell}) gt {corner.vdd * CLEAN[1]:.4f})" for cell in range(blocks.CODES)]
    low = [f"(v(s{cell}) lt {corner.vdd * CLEAN[0]:.4f})" for cell in range(blocks.CODES)]
    return [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
            f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
            f"let code = {' + '.join(high)}",
            "let bubbles = " + " + ".join(f"{high[cell + 1]}*{low[cell]}" for cell in range(blocks.CODES - 1)),
            f"let undecided = {blocks.CODES} - {' - '.join(high)} - {' - '.join(low)}",
            f"wrdata {name}.txt {' '.join(PROBES)}",
            "let points = length(time)", "echo POINTS $&points", f"echo {blocks.DONE}", ".endc", ".end", ""]


def solve_start(corner, band, code, cycles, name):
    """Every node's voltage at the start of a run, the flip-flops aside.

    At ff and -40 C the whole deck found no operating point with the cells at a lock code,
    so there the ring's part runs first and hands vicp and vring to the bank's part. The
    bank touches them only with gates, and the two parts meet also at the cell outputs,
    which are at the rails in both. Elsewhere the split is the fallback.
    """
    if corner.name in blocks.WARM_START:
        return split_start(corner, band, code, cycles, name)
    try:
        blocks.run_spice(start_deck(corner, band, code, cycles, f"{name}_start"), corner.folder, f"{name}_start")
        return read_start(corner.folder / f"{name}_start.txt")
    except RuntimeError:
        # The failed deck's log stays in the run folder. Its ngspice errors are not echoed,
        # because they are handled here and the run goes on from the split start.
        print(f"{name}_start: no operating point for the whole deck, so the ring and the bank are solved apart",
              flush=True)
    return split_start(corner, band, code, cycles, name)


def split_start(corner, band, code, cycles, name):
    blocks.run_spice(ring_start_deck(corner, band, code, f"{name}_ring"), corner.folder, f"{name}_ring")
    ring = read_start(corner.folder / f"{name}_ring.txt")
    deck = bank_start_deck(corner, band, code, cycles, f"{name}_bank", ring)
    return ring | solved_bank(deck, corner, f"{name}_bank")


def solved_bank(deck, corner, name):
    """The bank's start from its start deck, settled from blocks.WARM_TEMP at the corners in blocks.WARM_START."""
    if corner.name in blocks.WARM_START:
        return settled_bank(deck, corner, name)
    blocks.run_spice(deck, corner.folder, name)
    return read_start(corner.folder / f"{name}.txt")


def settled_bank(deck, corner, name):
    """The bank's start solved at blocks.WARM_TEMP, then settled from it at the corner's temperature.

    At ff and -40 C the bank's operating point failed, even with .nodeset on every node from
    the warm solve, and a dc sweep of the temperature from 27 C stopped at -27 C. Started by
    uic from the warm state, the transient goes through, and only leakage-held nodes inside
    the gate stacks still move at its end.
    """
    lines = deck.split("\n")
    control = lines.index(".control")
    warm = lines[:control] + [f".temp {blocks.WARM_TEMP}"] + lines[control:]
    warm = [line.replace(f"wrdata {name}.txt", f"wrdata {name}_warm.txt") for line in warm]
    blocks.run_spice("\n".join(warm), corner.folder, f"{name}_warm")
    _, state = blocks.read_state(Path(corner.folder) / f"{name}_warm.txt", 0)

    circuit = [line for line in lines[:control] if not line.startswith(".ic")]
    fixed = blocks.source_nodes(circuit)
    step = deck_step(corner)
    held = blocks.pinned_nodes(state, fixed)
    settle = circuit + held + [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
                               f"tran {step:.6g} {BANK_SETTLE:.6g} 0 {step:.6g} uic", f"wrdata {name}.txt all",
                               f"echo {blocks.DONE}", ".endc", ".end", ""]
    blocks.run_spice("\n".join(settle), corner.folder, name, needed=BANK_SETTLE)
    _, settled = blocks.read_state(Path(corner.folder) / f"{name}.txt", -1)
    return settled


def run_storage(corner, band, code, cycles, name, fastest=None):
    # OPERATING POINT
    # The flip-flop states go on only once every other node is solved, so that op has nothing left to find.
    start = solve_start(corner, band, code, cycles, name)

    # RUN
    deck, stop = storage_deck(corner, band, code, cycles, name, start, fastest)
    blocks.run_spice(deck, corner.folder, name, needed=stop - PERIOD / 4)
    waves = measure.read_wrdata(corner.folder / f"{name}.txt", PROBES)
    if waves["time"][-1] < stop - PERIOD / 4:
        raise RuntimeError(f"{name}: the transient stopped at {waves['time'][-1]:.4g} s of {stop:.4g} s")
    return waves


# READING A RUN

@dataclasses.dataclass
class CycleResult:
    lead: float  # measured at the bank's pins, positive when up leads
    up: float  # stup and stdn as fractions of vdd when the register takes its command
    dn: float
    code: int  # read at the end of the cycle
    bubbles: int
    undecided: int
    top: float
    bottom: float
    window_up: float | None  # lead at which the up arbiter's requests tie, from this cycle's timing
    window_dn: float | None


def nearest_after(edges, at, within):
    later = edges[(edges >= at) & (edges < at + within)]
    if not later.size:
        raise RuntimeError(f"no edge within {within:.3g} s after {at:.4g} s")
    return float(later[0])


def read_cycles(waves, vdd, count):
    time, half = waves["time"], vdd / 2
    rises = measure.crossings(time, waves["v(ref)"], half)
    falls = measure.crossings(time, waves["v(ref)"], half, rising=False)
    rises = rises[rises > START - PERIOD / 4]
    if rises.size < count:
        raise RuntimeError(f"{rises.size} reference edges, expected {count}")
    edges = {name: measure.crossings(time, waves[name], half) for name in ("v(up)", "v(dn)", *REQUESTS)}

    def level(name, at):
        return float(numpy.interp(at, time, waves[name]))

    results = []
    for index in range(count):
        start = rises[index]
        end = rises[index + 1] if index + 1 < count else time[-1]
        fall = nearest_after(falls, start, PERIOD)
        up = nearest_after(edges["v(up)"], start, PERIOD / 2)
        dn = nearest_after(edges["v(dn)"], start, PERIOD / 2)
        lead = dn - up
        try:
            u1, u2, d1, d2 = (nearest_after(edges[name], start, PERIOD / 2) for name in REQUESTS)
            window_up, window_dn = lead - (d1 - u2), -lead - (u1 - d2)
        except RuntimeError:
            window_up = window_dn = None
        sample = end - SAMPLE_BEFORE
        results.append(CycleResult(lead, level("v(stup)", fall) / vdd, level("v(stdn)", fall) / vdd,
                                   int(round(level("code", sample))), int(round(level("bubbles", sample))),
                                   int(round(level("undecided", sample))),
                                   level("v(top)", sample) / vdd, level("v(bottom)", sample) / vdd,
                                   window_up, window_dn))
    initial = int(round(float(numpy.interp(rises[0] - SAMPLE_BEFORE, time, waves["code"]))))
    return initial, results


def decided(fraction):
    """True or False for a clean level, None in between."""
    if fraction >= CLEAN[1]:
        return True
    if fraction <= CLEAN[0]:
        return False
    return None


# CHECKS

def check_cycles(cycles, initial, results, windows=None, misses=None):
    """Failure counts by kind for one run, against the bank's rules.

    A clean decision in a step slot moves the register one cycle later by one code, never past
    0 or 32, and nothing else moves it; preset gives 16 and clears the decisions made under it;
    top and bottom follow the rails. windows = (up, dn) also checks each decision against its lead,
    except within DEADBAND of the window edge. Each failure is appended to misses as
    (cycle index, kind, what), when a list is given.
    """
    failures = dict.fromkeys(FAILURES, 0)

    def fail(index, kind, what):
        failures[kind] += 1
        if misses is not None:
            misses.append((index, kind, what))

    counter, code, step, cause, held = SLOT_COUNTER, initial, 0, None, False
    for index, (cycle, result) in enumerate(zip(cycles, results)):
        # register
        if cycle.preset or held:
            counter, charge = 0, "preset" if cycle.preset else cycle.check
            expected = PRESET_CODE if cycle.preset else code
        else:
            counter = (counter + 1) % 8
            expected, charge = min(blocks.CODES, max(0, code + step)), cause or cycle.check
        if result.code != expected or result.bubbles or result.undecided:
            fail(index, charge, f"code {result.code} against {expected}, {result.bubbles} bubbles, {result.undecided} undecided")
        code, step, cause, ignored, held = result.code, 0, None, cycle.preset or held, cycle.preset

        # flags
        if decided(result.top) is not (code == blocks.CODES) or decided(result.bottom) is not (code == 0):
            fail(index, "rail", f"top {result.top:.2f} and bottom {result.bottom:.2f} at code {code}")

        # decision, cleared by preset
        if ignored:
            continue
        up, dn = decided(result.up), decided(result.dn)
        if up is None or dn is None or (up and dn):
            fail(index, cycle.check, f"up {result.up:.2f} and dn {result.dn:.2f} undecided or both")
            continue
        if windows is not None:
            edge = windows[0] if result.lead >= 0 else windows[1]
            if abs(result.lead) > edge + DEADBAND and not (up if result.lead > 0 else dn):
                fail(index, cycle.check, f"no decision at a lead of {result.lead * 1e12:.2f} ps, window {edge * 1e12:.2f} ps")
            elif abs(result.lead) < edge - DEADBAND and (up or dn):
                fail(index, cycle.check, f"a decision at a lead of {result.lead * 1e12:.2f} ps, window {edge * 1e12:.2f} ps")
        if counter == 7 and not cycle.preset and (up or dn):
            step, cause = (1 if up else -1), cycle.check
    return failures


def tie_window(results, direction):
    """Mean lead at which one arbiter's requests tie, over the cycles whose lead came within TIE_SPAN of it."""
    values = [result.window_up if direction > 0 else result.window_dn for result in results]
    near = [value for value, result in zip(values, results)
            if value is not None and abs(direction * result.lead - value) < TIE_SPAN]
    if not near:
        raise RuntimeError(f"no cycle came within {TIE_SPAN * 1e12:.0f} ps of the {'up' if direction > 0 else 'dn'} window")
    return float(numpy.mean(near))


def unit_step_points(band):
    """Code 0, then code 1, each read in the last of its slots.

    Switching a unit on dumps its gate charge into the master's gate line, which takes
    nanoseconds to recover. Read in the slot right after the switch, the first step at ss
    came out at 1.66%, three times a unit's share of the feed.
    """
    return [(band, 0), (band, 0), (band, 1), (band, 1), (band, 1)]


def unit_step(tuning, band):
    """Fractional frequency step of the first storage code at the band.

    Every unit adds the same current to a feed that grows with the code, so the first step is the largest.
    """
    step = tuning[band, 1].frequency / tuning[band, 0].frequency - 1
    if step <= 0:
        raise RuntimeError(f"band {band}: the frequency does not rise with the code ({step:.4%})")
    return step


# RUNS

def estimate_cycles(direction, tau):
    """From a rail, a slot decision toward it well past the nominal window, then one leading the other way.

    At the top rail (direction +1) preset follows, with decisions in every cycle.
    """
    lead = ESTIMATE_LEAD * tau
    cycles = [PRIME, Cycle(direction * lead, "rail"), Cycle(-direction * lead, "rail")]
    if direction > 0:
        cycles += [Cycle(lead, "preset", preset=True), Cycle(lead, "preset")]
    return cycles


def lock_cycles(direction, estimates, burst):
    """The first window edge in a slot, a bracket on each side of both edges, then the second edge.

    direction: +1 puts the up edge in the slot, -1 the dn edge. estimates: (up, dn) leads of the
    window edges at the source. With direction +1, pulses leading the other way follow, far past
    the window, into the next slot, so that the register steps once in eight cycles. With -1, a
    step the other way opens the run instead, and the bracket starts a cycle later.
    """
    first, second = (estimates[0], estimates[1]) if direction > 0 else (estimates[1], estimates[0])
    bracket = [Cycle(direction * (first - BRACKET), "edge"), Cycle(direction * (first + BRACKET), "edge"),
               Cycle(-direction * (second - BRACKET), "edge"), Cycle(-direction * (second + BRACKET), "edge"),
               Cycle(-direction * second, "edge")]
    if direction > 0:
        return [PRIME, Cycle(first, "edge"), *bracket] + [Cycle(-burst, "slot")] * 3 + [Cycle(0.0, "slot")]
    return [PRIME, Cycle(burst, "slot"), *bracket]


def tie_estimates(cycles, results):
    """Window edges at the source from the cycles that lead each way, less the drivers' skew."""
    up = next(index for index, cycle in enumerate(cycles) if cycle.lead > 0)
    dn = next(index for index, cycle in enumerate(cycles) if cycle.lead < 0)
    return (results[up].window_up - (results[up].lead - cycles[up].lead),
            results[dn].window_dn + (results[dn].lead - cycles[dn].lead))


def unit_step_at(corner, pick):
    """The first storage code's frequency step at the band of a band search's pick, from a tuning deck of its own."""
    tuning, _, _ = blocks.measure_tuning_ruled(corner, unit_step_points(pick.band), "unit_step",
                                               pick.frequency_at(1) * blocks.PREDICTION_MARGIN, MAX_STEP.get(corner.name))
    return unit_step(tuning, pick.band)


def lock_point(corner, key, pick):
    """The estimate run from the rail at the band of a band search's pick, with the window edges that it estimates."""
    band, code = pick.band, pick.code
    fout = blocks.DIVIDE * LOCK_REFERENCES[key]
    direction = 1 if key == TOP_POINT else -1
    cycles = estimate_cycles(direction, 1 / fout / 8)
    rail = blocks.CODES if direction > 0 else 0
    waves = run_storage(corner, band, rail, cycles, "estimate", pick.frequency_at(rail) * blocks.PREDICTION_MARGIN)
    initial, results = read_cycles(waves, corner.vdd, len(cycles))
    return dict(key=key, corner=corner, direction=direction, band=band, code=code, fout=fout, pick=pick,
                estimate=(cycles, initial, results), estimates=tie_estimates(cycles, results))


def lock_run(point):
    """Edge, bracket and slot run at the lock code; every run of the point is judged with its windows."""
    burst = BURST_UI / point["fout"]
    cycles = lock_cycles(point["direction"], point["estimates"], burst)
    waves = run_storage(point["corner"], point["band"], point["code"], cycles, "lock",
                        point["pick"].frequency_at(point["code"]) * blocks.PREDICTION_MARGIN)
    initial, results = read_cycles(waves, point["corner"].vdd, len(cycles))
    windows = (tie_window(results, 1), tie_window(results, -1))
    misses = {"estimate": [], "lock": []}
    failures = check_cycles(cycles, initial, results, windows, misses["lock"])
    for kind, count in check_cycles(*point["estimate"], windows, misses["estimate"]).items():
        failures[kind] += count
    for run, found in misses.items():
        for index, kind, what in found:
            print(f"note: {point['key']} {run} run, cycle {index}: {kind} failure, {what}", flush=True)
    settled = waves["time"] > START
    vwin = float(numpy.mean(waves["v(xbank.vwin)"][settled]))
    feed = {net: float(numpy.mean(waves[f"v({net})"][settled])) for net in ("vicp", "vring")}
    return dict(point, windows=windows, failures=failures, vwin=vwin, feed=feed)


# WINDOW SEEDS
# The feed's amplifier holds vwin at vring, so its offset moves every replica's supply. Each
# seed draws a threshold offset for every transistor of the feed and its unit sources, and the
# window is measured on the bank with vicp and vring at the lock run's mean levels. The bank
# there has no storage cells, whose outputs are sources at the code, nor the logic that is then
# left driving nothing. Its windows are read against the same deck without offsets.

SEEDS = tuple(range(1, 9))
VT_SIGMA = 15e-3  # one device; an instance of m devices takes VT_SIGMA / sqrt(m)
FEED = "storage_feed"
FEED_UNIT = "storage_feed_unit"
CELLS = ("storage_cell_set", "storage_cell_clear")
OUTPUTS = ("y", "q", "qb")


def multiplier(words):
    return next((int(float(word[2:])) for word in words if word.lower().startswith("m=")), 1)


def feed_offsets(netlist_text, seed):
    """{(instance, device): delvtrand in volts} for every transistor of the feed and of each of its unit
    sources, drawn from numpy's generator at seed. The instance is "" for the feed's own devices."""
    feed = blocks.subckt_lines(netlist_text, FEED)
    unit = blocks.subckt_lines(netlist_text, FEED_UNIT)
    devices = [("", words) for words in map(str.split, feed[1:-1]) if words and words[0][0] in "nN"]
    for words in map(str.split, feed[1:-1]):
        if words and words[0][0] in "xX" and words[-1].lower() == FEED_UNIT:
            devices += [(words[0], inner) for inner in map(str.split, unit[1:-1]) if inner and inner[0][0] in "nN"]
    if not devices:
        raise RuntimeError(f"{FEED} has no transistor to draw an offset for")
    generator = numpy.random.default_rng(seed)
    return {(instance, words[0]): float(generator.standard_normal()) * VT_SIGMA / multiplier(words) ** 0.5
            for instance, words in devices}


def with_offsets(lines, offsets, instance):
    result = []
    for line in lines:
        words = line.split("$")[0].split()
        if words and words[0][0] in "nN":
            line = f"{' '.join(words)} delvtrand={offsets[instance, words[0]]:.6e}"
        result.append(line)
    return result


def seeded_feed(netlist_text, offsets):
    """The feed with each device's offset, and a copy of the unit source for each unit instance."""
    feed = blocks.subckt_lines(netlist_text, FEED)
    unit = blocks.subckt_lines(netlist_text, FEED_UNIT)
    lines, copies = [], []
    for line in with_offsets(feed, offsets, ""):
        words = line.split()
        if words and words[0][0] in "xX" and words[-1].lower() == FEED_UNIT:
            name = f"{FEED_UNIT}_{words[0].lower()}"
            copies += [f".subckt {name} {' '.join(unit[0].split()[2:])}", *with_offsets(unit[1:-1], offsets, words[0]),
                       f".ends {name}"]
            line = " ".join(words[:-1] + [name])
        lines.append(line)
    return copies + lines


def pruned_bank(lines, netlist_text):
    """The bank without its storage cells, and without every gate whose outputs (y, q, qb) are then left
    on nets that nothing else touches; a wire load on a net left bare goes too."""
    ports = set(lines[0].split()[2:])
    body = [line.split("$")[0].split() for line in lines[1:-1]]
    body = [words for words in body if words and not words[0].startswith("*")]
    body = [words for words in body if not (words[0][0] in "xX" and words[-1].lower() in CELLS)]

    def nets(words):
        if words[0][0] in "xX":
            return [word for word in words[1:-1] if "=" not in word]
        return words[1:5] if words[0][0] in "nN" else words[1:3]

    def outputs(words):
        if words[0][0] not in "xX":
            return []
        names = blocks.ports(netlist_text, words[-1])
        return [net for name, net in zip(names, nets(words)) if name.lower() in OUTPUTS]

    while True:
        uses = {}
        for words in body:
            if words[0][0] not in "cC":
                for net in set(nets(words)):
                    uses[net] = uses.get(net, 0) + 1
        bare = [index for index, words in enumerate(body) if outputs(words)
                and all(uses[net] == 1 and net not in ports for net in outputs(words))]
        if not bare:
            break
        body = [words for index, words in enumerate(body) if index not in bare]
    body = [words for words in body if words[0][0] not in "cC" or set(nets(words)) <= set(uses) | ports]
    return [lines[0], *(" ".join(words) for words in body), lines[-1]]


def replaced(netlist_text, name, lines):
    """The netlist with one subcircuit's definition, continuation lines and all, in place of lines."""
    kept, inside, done = [], False, False
    for line in netlist_text.splitlines():
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside, done = True, True
            kept += lines
        elif inside and words[:1] and words[0].lower() == ".ends":
            inside = False
        elif not inside:
            kept.append(line)
    if not done:
        raise RuntimeError(f"no subcircuit {name}")
    return "\n".join(kept) + "\n"


def window_netlist(netlist_text, seed=None):
    """The netlist with the pruned bank, and with the feed's offsets drawn at seed (none without a seed)."""
    text = replaced(netlist_text, "storage_bank", pruned_bank(blocks.subckt_lines(netlist_text, "storage_bank"), netlist_text))
    if seed is None:
        return text
    return replaced(text, FEED, seeded_feed(netlist_text, feed_offsets(netlist_text, seed)))


def window_lines(corner, band, code, cycles, feed):
    lines = storage_netlist(corner, band, cycles, feed)
    return lines + [f"vs{cell} s{cell} 0 {{vdd*{int(cell < code)}}}" for cell in range(blocks.CODES)]


def window_run(corner, band, code, leads, feed, start, seed, name):
    """The cycles' results from the window deck held at start, with the feed's offsets at seed (none for None)."""
    netlist = corner.folder / f"{name}.spice"
    netlist.write_text(window_netlist(Path(corner.netlist).read_text(), seed))
    seeded = dataclasses.replace(corner, netlist=netlist)
    cycles = window_cycles(leads)
    stop = START + (len(cycles) - 1) * PERIOD + 0.6 * PERIOD  # past the last reference fall
    lines = window_lines(seeded, band, code, cycles, feed)
    lines += blocks.pinned_nodes(start, blocks.source_nodes(lines))  # an .ic on a source node aborted the transient ("out of memory")
    blocks.run_spice("\n".join(lines + run_control(seeded, stop, name)), corner.folder, name, needed=stop - PERIOD / 20)
    waves = measure.read_wrdata(corner.folder / f"{name}.txt", PROBES)
    return read_cycles(waves, corner.vdd, len(cycles))[1]


def window_cycles(leads):
    """A pulse pair, so that each window cycle follows a firing as in lock, then up and dn leading near their edges."""
    return [PRIME, Cycle(leads[0]), Cycle(-leads[1])]


def in_folder(corner, name):
    folder = corner.folder / name
    folder.mkdir(exist_ok=True)
    return dataclasses.replace(corner, folder=folder)


def window_seeds(corner, band, code, seeds, leads, feed):
    """Windows at a lock point over seeds: ((up, dn) without offsets, {seed: (up, dn)}).

    leads: (up, dn) leads at the source near the window edges, as the lock run measured them.
    feed: {"vicp": volts, "vring": volts}, the ring's mean levels at the point. A seed whose
    window lies more than TIE_SPAN from the lead runs again with its leads at that window.
    """
    corner = in_folder(corner, "seeds")
    netlist = corner.folder / "pruned.spice"
    netlist.write_text(window_netlist(Path(corner.netlist).read_text()))
    pruned = dataclasses.replace(corner, netlist=netlist)
    deck = window_lines(pruned, band, code, window_cycles(leads), feed) + latch_state() + start_control(corner, "start")
    start = solved_bank("\n".join(deck), pruned, "start")

    def measured(seed):
        name = "nominal" if seed is None else f"seed{seed}"
        results = window_run(corner, band, code, leads, feed, start, seed, name)
        readings = (results[1].window_up, results[2].window_dn)
        if None in readings:
            raise RuntimeError(f"{name}: a replica request is missing")
        if all(abs(abs(result.lead) - reading) < TIE_SPAN for result, reading in zip(results[1:], readings)):
            return readings
        results = window_run(corner, band, code, readings, feed, start, seed, f"{name}_again")
        return tie_window(results, 1), tie_window(results, -1)

    return measured(None), {seed: measured(seed) for seed in seeds}


def seed_figures(nominal, seeded, windows):
    """Each seed's windows on the lock run's, as (up, dn) pairs, and the largest sigma of either over the seeds
    in percent of its nominal. nominal and windows are (up, dn) without offsets in the window deck and in the
    lock run; seeded is {seed: (up, dn)}."""
    if len(seeded) < 2:
        raise ValueError("a sigma needs two seeds or more")
    shifted = [tuple(window + value - base for window, value, base in zip(windows, pair, nominal))
               for pair in seeded.values()]
    sigma = max(float(numpy.std([pair[side] for pair in seeded.values()], ddof=1)) / nominal[side] for side in (0, 1))
    return shifted, sigma * 100


def figures(points):
    """(name, value) of every storage figure from lock_run's results, each with its unit step under "step"
    and its window_seeds result under "seeds". The window rows take the worst of the lock run and the seeds."""
    failures = dict.fromkeys(FAILURES, 0)
    windows_ui, margins, seeds_ui, sigmas, found = [], [], [], [], []
    for point in points:
        nominal, seeded = point["seeds"]
        shifted, sigma = seed_figures(nominal, seeded, point["windows"])
        seeds_ui += [window * point["fout"] for pair in shifted for window in pair]
        sigmas.append(sigma)
        for kind, count in point["failures"].items():
            failures[kind] += count
        up, dn = (window * point["fout"] for window in point["windows"])
        windows_ui += [up, dn]
        limit = min(up, dn) * KP_TARGET / 6
        margins.append((limit / point["step"], limit))
        key = point["key"]
        found += [(f"band_{key}", f"{point['band']}"), (f"code_{key}", f"{point['code']}"), (f"vwin_{key}", f"{point['vwin']:.4f}"),
                  (f"window_up_{key}_ui", f"{up:.4f}"), (f"window_dn_{key}_ui", f"{dn:.4f}"),
                  (f"unit_step_{key}_pct", f"{point['step'] * 100:.4f}")]
    return found + [
        ("window_nominal_min_ui", f"{min(windows_ui):.4f}"),
        ("window_nominal_max_ui", f"{max(windows_ui):.4f}"),
        ("window_seed_min_ui", f"{min(seeds_ui):.4f}"),
        ("window_seed_max_ui", f"{max(seeds_ui):.4f}"),
        ("window_sigma_pct", f"{max(sigmas):.3f}"),
        ("window_min_ui", f"{min(windows_ui + seeds_ui):.4f}"),
        ("window_max_ui", f"{max(windows_ui + seeds_ui):.4f}"),
        ("unit_step_pct", f"{max(point['step'] for point in points) * 100:.4f}"),
        ("unit_step_limit_pct", f"{min(limit for _, limit in margins) * 100:.4f}"),
        ("unit_step_margin", f"{min(margin for margin, _ in margins):.3f}"),
        ("edge_failures", f"{failures['edge']}"),
        ("slot_violations", f"{failures['slot']}"),
        ("preset_failures", f"{failures['preset']}"),
        ("rail_failures", f"{failures['rail']}"),
    ]

