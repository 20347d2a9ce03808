import ctypes
import dataclasses
import math
import os
import re
import resource
import subprocess
import tempfile
import time
from pathlib import Path

import numpy

import measure

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "prism_lanes.sp"
CODES = 32
BANDS = 64
DIVIDE = 12


@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path
    fref: float | None


def corner_from_environment():
    """The corner that signoff hands a command bench; a missing variable is an error."""
    missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
               if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"not run by signoff: {', '.join(missing)} unset")
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise RuntimeError(f"{path} is missing")
    fref = os.environ.get("SIGNOFF_FREF")
    return Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), header, netlist,
                  Path(os.environ["SIGNOFF_DIR"]), float(fref) if fref else None)


# NGSPICE

DONE = "RUN_COMPLETE"


def run_spice(deck, folder, name, needed=None):
    """Run one deck in batch mode in folder. Returns (output, cpu seconds); raises on any error or an unfinished run.

    needed: the time that the transient must reach. ngspice can abort on a last step squeezed
    onto tstop; such an abort past `needed` is accepted, and every other abort fails the run.
    """
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    output, returncode, cpu, wall = _ngspice(path)
    (path.parent / f"{name}.log").write_text(output)
    check_run(name, output, returncode, needed)
    print(f"{name}: {cpu:.1f} s cpu, {wall:.1f} s wall", flush=True)
    return output, cpu


def check_run(name, output, returncode, needed=None):
    stalled = re.findall(r"Timestep too small; time = (\S+),", output)
    late = needed is not None and len(stalled) == 1 and float(stalled[0]) >= needed
    errors = [line for line in output.splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.I) or "timestep too small" in line.lower() or "simulation(s) aborted" in line]
    if late:
        errors = [line for line in errors if "timestep too small" not in line.lower() and "simulation(s) aborted" not in line
                  and "incomplete or empty netlist" not in line]
        print(f"{name}: the transient stopped at {stalled[0]} s, past the {needed:.4g} s it needs", flush=True)
    if returncode != 0 and not late or errors:
        raise RuntimeError(f"{name}: ngspice failed (exit {returncode}): {'; '.join(errors[:3])}")
    # An aborted analysis can still exit 0, so every deck echoes this marker after its last analysis.
    if DONE not in output:
        raise RuntimeError(f"{name}: the analysis did not finish")


def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def _ngspice(path):
    """(output, exit code, cpu seconds, wall seconds) of one batch run.

    The cpu time is this child's own, from wait4. Differences of RUSAGE_CHILDREN would also
    count every other run that a parallel thread reaped meanwhile. No run is timed out here:
    the number of cycles bounds a run, and signoff's bench time-out is the only clock.
    """
    start = time.monotonic()
    with tempfile.TemporaryFile("w+") as log:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=log, stderr=subprocess.STDOUT,
                                   text=True)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        log.seek(0)
        output = log.read()
    return output, process.returncode, usage.ru_utime + usage.ru_stime, time.monotonic() - start


# NGSPICE AS A LIBRARY

class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


class Session:
    """ngspice loaded as a shared library, driven command by command; every line it prints is kept.

    Only a process that run_session forks may open one: the library's cpu time must count as a
    child's, and a paused transient can itself be forked to look ahead.
    """

    def __init__(self):
        self.lines = []
        self.library = ctypes.CDLL("libngspice.so")
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        text = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        leave = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
        running = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
        self.callbacks = (text(self._printed), text(lambda *_: 0), leave(self._left), running(lambda *_: 0))
        self.library.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2], None, None, self.callbacks[3], None)
        # The library does not read the start-up file that batch runs read, and that file loads the device models.
        start_up = Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
        if os.environ.get("SPICE_USERINIT_DIR") and start_up.is_file():
            for line in start_up.read_text().splitlines():
                if line.strip() and not line.lstrip().startswith("*"):
                    self.command(line.strip())

    def _printed(self, line, *_):
        self.lines.append(re.sub(r"^(stdout|stderr) ", "", line.decode(errors="replace")))
        return 0

    def _left(self, status, *_):
        self.lines.append(f"error: ngspice asked to exit with status {status}")
        return 0

    def command(self, text):
        self.lines.append(f"> {text}")
        self.library.ngSpice_Command(text.encode())

    def alter(self, parameter, values):
        """Set a vector parameter, such as @v1[pwl], to a list of number texts.

        The values go in one command each, because ngspice cuts a command line at about 1,000
        characters and an alter with a longer list silently loses its tail.
        """
        self.command(f"let altered = vector({len(values)})")
        for index, value in enumerate(values):
            self.command(f"let altered[{index}] = {value}")
        self.command(f"alter {parameter} = altered")

    def last(self, vector):
        """The last value of a real vector of the current plot."""
        info = self.library.ngGet_Vec_Info(vector.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise RuntimeError(f"ngspice has no vector {vector}")
        return info.contents.real[info.contents.length - 1]


def run_session(folder, name, script):
    """Run script(session) in a forked child with its own Session, in folder. Returns (output, exit code, cpu
    seconds, wall seconds); the output is also written to name.log.

    The cpu time comes from wait4 and includes every process that the script forks and reaps.
    """
    start = time.monotonic()
    log = Path(folder) / f"{name}.log"
    pid = os.fork()
    if pid == 0:
        status, session = 1, None
        try:
            os.chdir(folder)
            session = Session()
            script(session)
            status = 0
        except BaseException as error:
            if session is not None:
                session.lines.append(f"error: {error}")
            else:
                log.write_text(f"error: {error}\n")
        finally:
            if session is not None:
                log.write_text("\n".join(session.lines) + "\n")
            os._exit(status)
    _, status, usage = os.wait4(pid, 0)
    output = log.read_text() if log.is_file() else ""
    return output, os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime, time.monotonic() - start


# The kit inverters that drive a bench's pulses take their supply through 10 Ohm to 200 fF, as
# from a cell row's rail. From an ideal source the storage bank's operating point failed at ff
# and -40 C at every step, at the driver's drain, which the extracted cell leaves without capacitance.
DRIVER_GRID = 10.0
DRIVER_DECAP = 200e-15


def driver_supply(net):
    return [f"{net} {net}_pin 0 {{vdd}}", f"R{net}_grid {net}_pin {net} {DRIVER_GRID:g}",
            f"C{net}_decap {net} 0 {DRIVER_DECAP:g}"]


# The kit's INVx4 is extracted without junction geometry, so on a light load its output fell
# 0.5 V within one 6.5 ps step and ngspice then found no solution at any smaller step. Each
# drain gets the junction capacitance of a 3-fin drain in our geometry.
DRIVER_DRAINS = 8
DRAIN_JUNCTION = 0.1e-15


def driver_drains(instance):
    """Capacitors on the drain nodes of a kit INVx4 instance at the deck's top level."""
    return [f"C{instance}_d{index} {instance}.n_m{index}_d 0 {DRAIN_JUNCTION:g}" for index in range(DRIVER_DRAINS)]


# WARM START
# At ff and -40 C the top level's operating point is not found from the all-zero guess: gmin and
# source stepping both fail in about half of the loop decks, whichever band and code they hold.
# The same deck solves at 27 C, and from that solution the corner's own one is found by plain
# Newton iterations. The seed is only a guess, so the operating point is still the corner's.
WARM_START = ("ff",)
WARM_TEMP = 27


def read_state(path, row):
    """Node voltages of one row of a wrdata of every vector; device-internal nodes and branches are left out."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise RuntimeError(f"{path}: cannot read the state ({error})") from None
    if len(rows) < 2 or rows[0][0].lower() != "time" or any(len(values) != len(rows[0]) for values in rows[1:]):
        raise RuntimeError(f"{path}: no complete rows of node voltages")
    values = [float(value) for value in rows[1:][row]]
    state = {name.lower(): value for name, value in zip(rows[0][1:], values[1:]) if "#" not in name and name.lower() != "time"}
    if not state or not all(math.isfinite(value) for value in state.values()):
        raise RuntimeError(f"{path}: the state is empty or not finite")
    return values[0], state


def pinned_nodes(state, exclude=()):
    """.ic lines that hold every node of a state at its voltage, except those in exclude."""
    items = [f"v({node})={value:.7g}" for node, value in state.items() if node not in exclude]
    return [".ic " + " ".join(items[index:index + 8]) for index in range(0, len(items), 8)]


def source_nodes(lines):
    """Nodes that a voltage source to ground sets, and nodes under a .ic line: no .nodeset may touch them."""
    nodes = {node.lower() for line in lines if line.startswith(".ic") for node in re.findall(r"v\(([^)]+)\)", line)}
    for line in lines:
        words = line.split()
        if len(words) > 3 and words[0][0] in "vV" and words[2] == "0":
            nodes.add(words[1].lower())
    return nodes


def warm_seeded(deck, corner, name):
    """The deck with a .nodeset on every free node at its own operating point at WARM_TEMP, at the corners in
    WARM_START, and (deck, cpu seconds of the warm run). Elsewhere the deck is returned as it is."""
    if corner.name not in WARM_START:
        return deck, 0.0
    lines = deck.split("\n")
    control = lines.index(".control")
    step = next(line.split()[1] for line in lines[control:] if line.startswith("tran "))
    warm = lines[:control] + [f".temp {WARM_TEMP}", ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
                              "option numdgt=9", f"tran {step} {step} 0 {step}", f"wrdata {name}_warm.txt all",
                              f"echo {DONE}", ".endc", ".end", ""]
    _, cpu = run_spice("\n".join(warm), corner.folder, f"{name}_warm")
    _, state = read_state(Path(corner.folder) / f"{name}_warm.txt", 0)
    fixed = source_nodes(lines[:control])
    items = [f"v({node})={value:.7g}" for node, value in state.items() if node not in fixed]
    seeds = [".nodeset " + " ".join(items[index:index + 8]) for index in range(0, len(items), 8)]
    return "\n".join(lines[:control] + seeds + lines[control:]), cpu


def preamble(corner, title):
    # KLU runs the 1,100-transistor loop deck 2.7 times faster than the default sparse solver; no bench runs .noise.
    return "\n".join([title, f'.include "{corner.header}"', f'.include "{corner.netlist}"', ".option method=trap klu", ""])


def band_sources():
    return [f"vb{bit} b{bit} 0 {{vdd*(floor(band/{2 ** bit})-2*floor(band/{2 ** (bit + 1)}))}}" for bit in range(6)]


def code_sources():
    return [f"vs{cell} s{cell} 0 {{vdd*(code>{cell})}}" for cell in range(CODES)]


RING_PORTS = " ".join([f"b{bit}" for bit in range(6)] + [f"s{cell}" for cell in range(CODES)] +
                      ["iref vring p0 p1 p2 p3 p4 p5 p6 p7 vicp vdd 0"])


# TUNING

# Every phase is given a start value. With p0 and p4 alone the ring's symmetric dc point
# left the operating point singular at ff and -40 C, reported at xbias.pref.
RING_START = ".ic " + " ".join(f"v(p{phase})={{{share}*vdd}}" for phase, share in
                               enumerate((0, 0.08, 0.28, 0.48, 0.56, 0.48, 0.28, 0.08)))

SLOT = 2.5e-9
SETTLE = 0.8e-9

# The tuning deck's own timing. The first point is held through LEAD while the phase buffers'
# self-bias settles, which moves the ring's load. A jump of more than one band gets a warm-up
# slot, after which the dac gate line and vring read within 0.02% of settled. A jump of the
# code alone needs none. The 1.23 ns window after settling holds at least two whole periods
# of the slowest band (about 2.1 GHz at ss).
TUNING_LEAD = 4.0e-9
TUNING_SLOT = 1.75e-9
TUNING_SETTLE = 0.5e-9
TUNING_WARM_UP = 1

# STEP RULE
STEPS_PER_CYCLE = 50
PREDICTION_MARGIN = 1.01  # over a frequency read at a neighbouring point or interpolated
CODE_RISE = 1.08  # f(band, 32) over f(band, 16), 1.066 at most at tt

# The step of a deck that runs the top band before anything has measured it (the coarse band
# search, the model bench's seed bands): a fiftieth of band 63 at code 32, 6.2 GHz at tt and
# 7.5 GHz at ff. At ff and -40 C, 4 ps stalled every deck and 3 ps one chunk in three.
TUNING_STEP = {"tt": 3e-12, "ss": 3e-12, "ff": 2.5e-12}

# The largest step of any deck with the ring's phase buffers and the divider, whatever its
# fastest cycle. At ff and -40 C the ten transistor cycles stalled at the reference driver at
# 6.28 ps and ran at 4 ps at both references.
RING_MAX_STEP = {"ff": 4e-12}


def cycle_step(fastest, limit=None):
    """A fiftieth of the cycle at the fastest frequency, at most limit, floored to 10 fs.

    Flooring keeps a step that divides a reference half period exactly off the grid: a sum of
    steps then lands just short of an edge, and ngspice took a step of about 1e-17 s there.
    """
    if not fastest > 0:
        raise ValueError(f"no step for a fastest frequency of {fastest}")
    step = 1 / (STEPS_PER_CYCLE * fastest)
    if limit is not None:
        step = min(step, limit)
    return math.floor(step * 1e14 + 1e-6) / 1e14


def steps_per_cycle(fastest, step):
    return 1 / (fastest * step)


@dataclasses.dataclass
class Tuning:
    frequency: float
    vring: float
    power: float
    feed_fin_current: float = float("nan")  # drain current of one main-feed fin, A


FEED_PROBE = "@n.xring.xfeed.nfeed[ids]"


def pwl(values, slot=SLOT, edge=20e-12, lead=0.0):
    """A PWL source text that holds values[k] through slot k; slot 0 also holds through lead."""
    points = [f"0 {{{values[0]}}}"]
    for index in range(1, len(values)):
        at = lead + index * slot
        points += [f"{at:.6g} {{{values[index - 1]}}}", f"{at + edge:.6g} {{{values[index]}}}"]
    return "pwl(" + " ".join(points) + ")"


def stepped_sources(points, slot=SLOT, lead=0.0):
    """Band bits and storage cells stepped through the points, one slot each, as the logic and storage bank would."""
    lines = []
    for bit in range(6):
        lines.append(f"vb{bit} b{bit} 0 " + pwl([f"vdd*{(band >> bit) & 1}" for band, _ in points], slot, lead=lead))
    for cell in range(CODES):
        lines.append(f"vs{cell} s{cell} 0 " + pwl([f"vdd*{int(code > cell)}" for _, code in points], slot, lead=lead))
    return lines


def tuning_schedule(points):
    """The slots of a tuning deck: (point, measured) pairs with a warm-up before every jump of the band."""
    slots = []
    for index, (band, code) in enumerate(points):
        if index and abs(band - points[index - 1][0]) > 1:
            slots += [((band, code), False)] * TUNING_WARM_UP
        slots.append(((band, code), True))
    return slots


def tuning_deck(corner, points, step=None):
    """Bias, ring, the sixteen phase buffers with their loads and the divider, one slot for each (band, code).

    The divider is held in reset. Its clock input loads the tap as in the loop, and a
    counting divider stalled the transient at ff and -40 C.
    """
    slots = [point for point, _ in tuning_schedule(points)]
    stop = TUNING_LEAD + len(slots) * TUNING_SLOT + 0.1e-9
    lines = [preamble(corner, "* prism-lanes ring tuning"),
             "vdd vdd 0 {vdd}", "ven en 0 {vdd}", "vrst rst 0 {vdd}",
             *stepped_sources(slots, TUNING_SLOT, TUNING_LEAD),
             "xbias en 0 iref vdd 0 bias", f"xring {RING_PORTS} ring",
             "xtap p0 clk vdd 0 phase_buffer", "xdiv clk rst fb div4 vdd 0 divider",
             "Cfb fb 0 {2f*cscale}", "Cdiv4 div4 0 {2f*cscale}"]
    for phase in range(8):
        lines += [f"xlane{phase} p{phase} lane{phase} vdd 0 phase_buffer", f"Clane{phase} lane{phase} 0 {{20f*cscale}}"]
    for phase in range(1, 8):
        lines += [f"xdummy{phase} p{phase} dummy{phase} vdd 0 phase_buffer", f"Cdummy{phase} dummy{phase} 0 {{1f*cscale}}"]
    step = step or TUNING_STEP.get(corner.name, TUNING_STEP["tt"])
    lines += [RING_START, ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=9", f"save v(lane0) v(vring) i(vdd) {FEED_PROBE}", f"tran {step:.3g} {stop:.6g} 0 {step:.3g}",
              f"wrdata tuning.txt v(lane0) v(vring) i(vdd) {FEED_PROBE}", "let points = length(time)", "echo POINTS $&points",
              f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_tuning(folder, name, points, vdd):
    waves = measure.read_wrdata(Path(folder) / f"{name}.txt", ["v(lane0)", "v(vring)", "i(vdd)", FEED_PROBE])
    slots = tuning_schedule(points)
    if waves["time"][-1] < (TUNING_LEAD + len(slots) * TUNING_SLOT) * 0.999:
        raise RuntimeError(f"{name}: the transient stopped at {waves['time'][-1]:.4g} s")
    found = {}
    for index, (point, measured) in enumerate(slots):
        if not measured:
            continue
        start = TUNING_LEAD + index * TUNING_SLOT + TUNING_SETTLE
        stop = TUNING_LEAD + (index + 1) * TUNING_SLOT - 20e-12
        window = (waves["time"] >= start) & (waves["time"] <= stop)
        found[point] = Tuning(measure.frequency_whole_periods(waves["time"], waves["v(lane0)"], vdd / 2, start, stop),
                              float(waves["v(vring)"][window].mean()),
                              measure.average_power(waves["time"], waves["i(vdd)"], vdd, start, stop),
                              -float(waves[FEED_PROBE][window].mean()))
    return found


def measure_tuning(corner, points, name="tuning", step=None):
    deck, warm = warm_seeded(tuning_deck(corner, points, step).replace("tuning.txt", f"{name}.txt"), corner, name)
    needed = TUNING_LEAD + len(tuning_schedule(points)) * TUNING_SLOT
    output, cpu = run_spice(deck, corner.folder, name, needed=needed)
    return parse_tuning(corner.folder, name, points, corner.vdd), cpu + warm


def measure_tuning_ruled(corner, points, name, fastest, limit=None):
    """measure_tuning at the step of a predicted fastest frequency. A deck whose own fastest reading
    then has fewer than STEPS_PER_CYCLE steps a cycle runs again at the step of that reading.
    Returns (found, cpu seconds, step)."""
    step = cycle_step(fastest, limit)
    found, cpu = measure_tuning(corner, points, name, step)
    read = max(figure.frequency for figure in found.values())
    if steps_per_cycle(read, step) < STEPS_PER_CYCLE:
        print(f"{name}: {read / 1e9:.4f} GHz read at {step * 1e12:.3g} ps, over the {fastest / 1e9:.4f} GHz predicted, "
              "so the deck runs again at its step", flush=True)
        step = cycle_step(read * PREDICTION_MARGIN, limit)
        found, more = measure_tuning(corner, points, name, step)
        cpu += more
    return found, cpu, step


def band_table(tuning, bands=range(BANDS)):
    """[(f at code 0, f at code 32)] for each band, as measure.band_overlap_pct takes it."""
    return [(tuning[band, 0].frequency, tuning[band, CODES].frequency) for band in bands]


COARSE_BANDS = [0, 16, 32, 48, 63]


def coarse_tuning(corner):
    return measure_tuning(corner, [(band, 16) for band in COARSE_BANDS], "choose_coarse")


def band_code_path(bands):
    """Both code ends of each band as one path: code 0 up the bands, then code 32 down, so one jump."""
    return [(band, 0) for band in bands] + [(band, CODES) for band in reversed(bands)]


@dataclasses.dataclass
class Pick:
    """A band search's pick, and the band's frequencies at both code ends in its fine run."""
    band: int
    code: int
    cpu: float
    low: float  # f(band, 0)
    high: float  # f(band, 32)

    def frequency_at(self, code):
        """Linear between the code ends, which reads the ring a little low between them."""
        return self.low + (self.high - self.low) * code / CODES


def band_search(corner, target, coarse_run=None):
    """Measure a few bands, then the bracketing ones at both code ends, and pick the nearest code.

    coarse_run: what coarse_tuning returned, so that several targets share one coarse run.

    The fine run keeps the tuning bench's step. At a fiftieth of its own fastest point (5.82 ps at
    3.0 GHz, tt) it read the ring 0.1% slower, and the pick at 3.0 GHz went from band 8 to band 9,
    whose targets sat 0.0715 and 0.086 of their spans from the middle.
    """
    coarse = COARSE_BANDS
    found, cpu = coarse_run if coarse_run is not None else coarse_tuning(corner)
    low = max((band for band in coarse if found[band, 16].frequency <= target), default=0)
    high = min((band for band in coarse if found[band, 16].frequency > target), default=63)
    guess = low
    if high != low:
        guess += (high - low) * (target - found[low, 16].frequency) / (found[high, 16].frequency - found[low, 16].frequency)
    near = sorted({min(63, max(0, round(guess) + step)) for step in (-2, -1, 0, 1, 2)})
    fine, more = measure_tuning(corner, band_code_path(near), "choose_fine")
    index, code = measure.pick_band_code(band_table(fine, near), None, target)
    band = near[index]
    return Pick(band, code, cpu + more, fine[band, 0].frequency, fine[band, CODES].frequency)


def choose_band_code(corner, target, coarse_run=None):
    """band_search as (band, code, cpu seconds)."""
    pick = band_search(corner, target, coarse_run)
    return pick.band, pick.code, pick.cpu


# TOP LEVEL

def joined_lines(text):
    """The lines of a netlist with continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subcircuits(text):
    """Each subcircuit's lines, from its .subckt line to its .ends, by its lower-case name."""
    found, current = {}, None
    for line in joined_lines(text):
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = []
        if current is not None:
            found[current].append(line)
        if words[:1] and words[0].lower() == ".ends":
            current = None
    return found


def subckt_lines(text, name):
    """The lines of a subcircuit, continuation lines joined, from its .subckt line to its .ends."""
    found = subcircuits(text).get(name.lower())
    if found is None:
        raise RuntimeError(f"no subcircuit {name}")
    if [word.lower() for word in found[-1].split()[:1]] != [".ends"]:
        raise RuntimeError(f"subcircuit {name} has no .ends")
    return found


LANES = 8


def lane_loads():
    """The 20 fF that the user puts on each lane output, outside the IP, which every bench of the top level adds."""
    return [f"Clane{lane} lane{lane} 0 {{20f*cscale}}" for lane in range(LANES)]


def ports(text, name):
    return [word for word in subckt_lines(text, name)[0].split()[2:] if "=" not in word]


def top_lines(netlist_text, drop, expand=("ring",)):
    """The top level's body as deck lines, with the wrapper subcircuits in expand opened one level, the lane
    loads after the lane buffers, without the instances of the subcircuits in drop, and without the wire loads
    of nets that nothing else then touches. vss becomes ground."""
    def body(text, name):
        return [line.split("$")[0].split() for line in subckt_lines(text, name)[1:-1]]

    lines = []
    for words in body(TOP.read_text(), "prism_lanes"):
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "xX" and words[-1].lower() in expand:
            mapping = dict(zip(ports(netlist_text, words[-1]), words[1:-1]))
            lines += [[f"{inner[0]}_{words[0]}"] + [mapping.get(word, word) for word in inner[1:]]
                      for inner in body(netlist_text, words[-1]) if inner and not inner[0].startswith("*")]
        else:
            lines.append(words)

    # lane loads, after the lane buffers
    lanes = {f"lane{lane}" for lane in range(LANES)}
    last = max((index for index, words in enumerate(lines) if lanes & set(words[1:])), default=len(lines) - 1)
    lines[last + 1:last + 1] = [load.split() for load in lane_loads()]
    lines = [["0" if word == "vss" else word for word in words] for words in lines]
    kept = [words for words in lines if not (words[0][0] in "xX" and words[-1].lower() in drop)]
    touched = {net for words in kept if words[0][0] not in "cC" for net in words[1:]}
    return [" ".join(words) for words in kept if words[0][0] not in "cC" or words[1] in touched]


# PASSIVES

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def element_value(text, scales):
    """A value such as 1.07k or {1.5p*cscale}: numbers and named scales multiplied together."""
    value = 1.0
    for factor in text.strip().strip("{}").lower().split("*"):
        factor = factor.strip()
        match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", factor)
        if factor in scales:
            value *= scales[factor]
        elif match:
            value *= float(match[1]) * SUFFIXES.get(match[2], 1.0)
        else:
            raise ValueError(f"cannot read the value {text!r}")
    return value


def pump_rc(netlist_text, rscale, cscale):
    """Rh Cp of the charge pump at a corner's scales."""
    found = {}
    for line in subckt_lines(netlist_text, "chargepump")[1:-1]:
        words = line.split("$")[0].split()
        if len(words) >= 4 and words[0].lower() in ("rh", "cp"):
            found[words[0].lower()] = element_value(words[3], {"rscale": rscale, "cscale": cscale})
    if set(found) != {"rh", "cp"}:
        raise RuntimeError(f"the charge pump has no {' or '.join(sorted({'rh', 'cp'} - set(found)))}")
    return found["rh"] * found["cp"]


def corner_scales():
    try:
        return float(os.environ["SIGNOFF_RSCALE"]), float(os.environ["SIGNOFF_CSCALE"])
    except KeyError as missing:
        raise RuntimeError(f"{missing} is unset") from None


def feed_fins(netlist_text):
    """Fins of the main feed and of one unit source in the ring netlist, as (feed, unit)."""
    found = {}
    for name in ("Nfeed", "Nsrc"):
        match = re.search(rf"^{name}\s.*$", netlist_text, re.M | re.I)
        if not match:
            raise RuntimeError(f"no {name} in the ring netlist")
        sizes = dict(re.findall(r"\b(nfin|m)=(\d+)", match[0]))
        found[name] = int(sizes.get("nfin", 1)) * int(sizes.get("m", 1))
    return found["Nfeed"], found["Nsrc"]


def ring_current(tuning, code, fins):
    """Current into vring at a tuning point: the main feed and `code` unit sources at the feed's fin current."""
    feed, unit = fins
    return tuning.feed_fin_current * (feed + code * unit)


# COST

def transistor_count(netlist_text, deck_text):
    """Transistors that a deck instantiates, with every subcircuit expanded and m counted once."""
    bodies, current = {}, None
    for line in (netlist_text + "\n" + deck_text).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = bodies.setdefault(words[1].lower(), [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current.append(words)
    top = [line.split() for line in deck_text.splitlines() if line[:1].lower() in ("x", "n")]

    def count(elements, depth=0):
        if depth > 20:
            raise RuntimeError("subcircuits nest too deep")
        total = 0
        for words in elements:
            if words[0][0] in "nN":
                total += 1
            elif words[0][0] in "xX":
                model = next((word for word in reversed(words[1:]) if "=" not in word), "").lower()
                if model not in bodies:
                    raise RuntimeError(f"no subcircuit {model}")
                total += count(bodies[model], depth + 1)
        return total

    return count(top)


def points_in(output):
    match = re.search(r"^POINTS (\d+)", output, re.M)
    if not match:
        raise RuntimeError("the run printed no time-point count")
    return int(match[1])
