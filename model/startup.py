import copy
import dataclasses
import math

import numpy as np

from model import sequencer
from model.loop import DIVIDE, Loop, LoopParameters

PRESET_CODE = 16
MAX_CYCLES = 4000


@dataclasses.dataclass
class StartUp:
    fref: float
    lock_cycle: int | None  # reference cycles from reset release to the lock flag
    closed_cycle: int  # the cycle in which loop_en rose
    band: int
    code: int
    start_error_ui: float
    slot_phase: int
    lol: bool
    cal_fail: bool

    @property
    def lock_s(self):
        return math.inf if self.lock_cycle is None else self.lock_cycle / self.fref


def drift_ui(table, band, fref):
    """Advance of the feedback edge in one reference cycle at a code, in output UI at 12 fref."""
    def drift(code):
        return DIVIDE - DIVIDE ** 2 * fref / table.frequency(band, code)
    return drift


class Run:
    """The ring, storage bank and loop model around the sequencer, one reference cycle a step."""

    def __init__(self, table, kp, rc_s, fref, window_ui=0.125, latency=1, div4_phase=0.0, bias_wait=None):
        self.table, self.kp, self.rc_s, self.fref = table, kp, rc_s, fref
        self.window_ui, self.latency = window_ui, latency
        self.sequencer = sequencer.Sequencer() if bias_wait is None else sequencer.Sequencer(bias_wait)
        self.out = self.sequencer.outputs()
        self.div4 = div4_phase
        self.code = PRESET_CODE
        self.loop = None
        self.cycle = 0
        self.closed_cycle = None

    def parameters(self):
        return LoopParameters(fref=self.fref, kp=self.kp, rc_s=self.rc_s, window_ui=self.window_ui,
                              step_ui=self.table.step_ui(self.out.band, self.code), latency=self.latency)

    def step(self, start_error_ui=0.0, slot_phase=0):
        """One reference cycle with the registers that the last edge set, then the next edge."""
        band = self.out.band
        if self.out.loop_en and self.loop is None:
            self.loop = Loop(self.parameters(), start_error_ui, self.code, slot_phase)
            self.closed_cycle = self.cycle
        elif not self.out.loop_en:
            self.loop = None
            if self.out.preset:
                self.code = PRESET_CODE

        # RING AND LOOP
        # The comparators decide at this edge and the logic samples them at the next.
        if self.loop is not None:
            stup, stdn = self.loop.stup, self.loop.stdn
            self.loop.advance(drift_ui(self.table, band, self.fref))
            self.code = self.loop.code
        else:
            stup = stdn = False
        before = self.div4
        self.div4 += self.table.frequency(band, self.code) / (4 * self.fref)
        edges = math.floor(self.div4) - math.floor(before)

        # SEQUENCER
        self.out = self.sequencer.cycle(edges, stup, stdn, self.code == self.table.codes, self.code == 0)
        self.cycle += 1
        return self.out


def run_to_loop(table, kp, rc_s, fref, **options):
    """Bias wait and band search, up to the edge that raises loop_en."""
    run = Run(table, kp, rc_s, fref, **options)
    while not run.out.loop_en:
        if run.cycle >= MAX_CYCLES:
            raise RuntimeError(f"loop_en never rose in {MAX_CYCLES} cycles at fref {fref:.6g}")
        run.step()
    return run


def finish(run, start_error_ui, slot_phase, cycles=MAX_CYCLES):
    """Run on from loop_en to the lock flag, or to cal_fail, or for `cycles` in all."""
    while run.cycle < cycles:
        out = run.step(start_error_ui, slot_phase)
        if out.lock or out.cal_fail:
            break
    out = run.out
    return StartUp(run.fref, run.cycle if out.lock else None, run.closed_cycle, out.band, run.code,
                   start_error_ui, slot_phase, out.lol, out.cal_fail)


def start_up(table, kp, rc_s, fref, start_error_ui=-0.5, slot_phase=0, **options):
    return finish(run_to_loop(table, kp, rc_s, fref, **options), start_error_ui, slot_phase)


# The PFD leaves reset just after a reference edge, so the feedback edge comes first and
# the first error is a lead of up to one reference period (12 UI).
START_ERRORS_UI = (-0.01, -0.5, -1.5, -3.0, -6.0, -9.0, -11.0, -11.9)
DIV4_PHASES = (0.0, 0.5)


def worst_lock(table, kp, rc_s, frefs, start_errors_ui=START_ERRORS_UI, slot_phases=range(8),
               div4_phases=DIV4_PHASES, **options):
    """The slowest start-up over references, first errors, slot phases and div4 phases."""
    worst = None
    for fref in frefs:
        for div4_phase in div4_phases:
            searched = run_to_loop(table, kp, rc_s, fref, div4_phase=div4_phase, **options)
            for start_error_ui in start_errors_ui:
                for slot_phase in slot_phases:
                    result = finish(copy.deepcopy(searched), start_error_ui, slot_phase)
                    if worst is None or result.lock_s > worst.lock_s:
                        worst = result
    return worst


def reference_sweep(fref, band_step, points=32):
    """References across one band step from fref inward, so that the search meets every residual."""
    if fref <= 300e6:
        return list(np.linspace(fref, fref * (1 + band_step), points))
    return list(np.linspace(fref * (1 - band_step), fref, points))
