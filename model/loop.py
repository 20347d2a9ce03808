import collections
import dataclasses
import math

import numpy as np

DIVIDE = 12


@dataclasses.dataclass(kw_only=True)
class LoopParameters:
    fref: float
    kp: float  # output UI of correction per output UI of PFD error
    rc_s: float  # Rh Cp
    step_ui: float  # phase drift per reference cycle of one storage step
    window_ui: float = 0.125
    slot: int = 8
    latency: int = 1  # reference cycles from a step decision to the code change
    lock_code: int = 16
    codes: int = 32

    def __post_init__(self):
        if not self.fref > 0:
            raise ValueError(f"fref must be positive, got {self.fref}")
        if not self.kp > 0:
            raise ValueError(f"kp must be positive, got {self.kp}")
        if not self.rc_s >= 0:
            raise ValueError(f"rc_s must not be negative, got {self.rc_s}")
        if not self.window_ui >= 0:
            raise ValueError(f"window_ui must not be negative, got {self.window_ui}")
        if self.slot < 1 or self.latency < 0:
            raise ValueError(f"slot {self.slot} and latency {self.latency} out of range")
        if not 0 <= self.lock_code <= self.codes:
            raise ValueError(f"lock code {self.lock_code} outside 0..{self.codes}")

    @property
    def pole(self):
        """a = exp(-Tref/(Rh Cp)), the share of a kick still on Cp after one reference cycle."""
        if self.rc_s == 0:
            return 0.0
        return math.exp(-1 / (self.fref * self.rc_s))


# SMALL SIGNAL

def closed_loop(parameters, frequencies):
    """H(z) = Kp F(z) z^-1 / (1 - z^-1 + Kp F(z) z^-1) at the given frequencies in Hz."""
    a, kp = parameters.pole, parameters.kp
    delay = np.exp(-2j * np.pi * np.asarray(frequencies, dtype=float) / parameters.fref)
    spread = (1 - a) / (1 - a * delay)
    return kp * spread * delay / (1 - delay + kp * spread * delay)


def _gain_db(parameters, frequency):
    return 20 * math.log10(abs(closed_loop(parameters, [frequency])[0]))


def bandwidth_hz(parameters, points=4000):
    """Lowest frequency where |H| falls to -3 dB, below half the reference."""
    nyquist = parameters.fref / 2
    grid = np.linspace(nyquist / points, nyquist, points)
    below = np.nonzero(20 * np.log10(np.abs(closed_loop(parameters, grid))) < -3.0103)[0]
    if below.size == 0:
        raise ValueError(f"|H| stays above -3 dB up to fref/2 (kp {parameters.kp})")
    low, high = (grid[below[0] - 1] if below[0] else 0.0), grid[below[0]]

    # bisection
    for _ in range(60):
        middle = (low + high) / 2
        if middle > 0 and _gain_db(parameters, middle) < -3.0103:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def peaking_db(parameters, points=4000):
    """Largest |H| below half the reference, in dB; zero when |H| never rises above 1."""
    nyquist = parameters.fref / 2
    grid = np.linspace(0, nyquist, points + 1)[1:]
    gains = 20 * np.log10(np.abs(closed_loop(parameters, grid)))
    best = int(np.argmax(gains))

    # golden section around the grid peak
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, points - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if _gain_db(parameters, left) > _gain_db(parameters, right):
            high = right
        else:
            low = left
    return max(0.0, float(gains[best]), _gain_db(parameters, (low + high) / 2))


# TIME DOMAIN

class Loop:
    """The sampled loop, one reference cycle a call.

    error is the phase error at the coming reference edge, in output UI, positive when the
    feedback edge lags. The pump's charge waits on Cp and reaches the ring through Rh, a
    share 1 - a of what is left in every cycle. The comparators flag an error outside the
    window at every edge; only an edge in a slot steps the code, and the code moves
    `latency` edges later.
    """

    def __init__(self, parameters, error_ui, code, slot_phase=0):
        if not 0 <= code <= parameters.codes:
            raise ValueError(f"code {code} outside 0..{parameters.codes}")
        self.parameters = parameters
        self.error = float(error_ui)
        self.code = int(code)
        self.slot_phase = int(slot_phase) % parameters.slot
        self.charge = 0.0  # phase still held on Cp, output UI
        self.cycle = 0
        self.pending = collections.deque()

    @property
    def stup(self):
        return self.error > self.parameters.window_ui

    @property
    def stdn(self):
        return self.error < -self.parameters.window_ui

    @property
    def top(self):
        return self.code == self.parameters.codes

    @property
    def bottom(self):
        return self.code == 0

    def in_slot(self, cycle=None):
        cycle = self.cycle if cycle is None else cycle
        return (cycle - self.slot_phase) % self.parameters.slot == 0

    def advance(self, drift_ui):
        """Take the edge and run one reference cycle.

        drift_ui(code) is how far the feedback edge moves ahead of the reference in one cycle
        at that code, in output UI (positive when the output runs fast). Returns the new error.
        """
        parameters = self.parameters

        # EDGE
        pulse = min(max(self.error, -DIVIDE), DIVIDE)
        self.charge += parameters.kp * pulse
        if self.in_slot() and (self.stup or self.stdn):
            self.pending.append((self.cycle + parameters.latency, 1 if self.stup else -1))
        while self.pending and self.pending[0][0] <= self.cycle:
            self.code = min(max(self.code + self.pending.popleft()[1], 0), parameters.codes)

        # CYCLE
        delivered = (1 - parameters.pole) * self.charge
        self.charge -= delivered
        self.error -= delivered + drift_ui(self.code)
        self.cycle += 1
        return self.error


def trajectory(parameters, start_error_ui, cycles, code_offset=0, slot_phase=0):
    """Phase error and storage code at each reference edge, starting code_offset codes off lock.

    The code at an edge is the one that ran the cycle before it, since a step lands just
    after its edge.
    """
    if cycles < 1:
        raise ValueError(f"cycles must be at least 1, got {cycles}")
    start = parameters.lock_code + code_offset
    if not 0 <= start <= parameters.codes:
        raise ValueError(f"start code {start} outside 0..{parameters.codes}")

    def drift(code):
        return (code - parameters.lock_code) * parameters.step_ui

    loop = Loop(parameters, start_error_ui, start, slot_phase)
    errors, codes = [loop.error], [loop.code]
    for _ in range(cycles - 1):
        errors.append(loop.advance(drift))
        codes.append(loop.code)
    return np.array(errors), np.array(codes)


def phase_step(parameters, start_error_ui, cycles, code_offset=0, slot_phase=0):
    """Phase error per reference cycle, output UI, from start_error_ui at cycle 0."""
    return trajectory(parameters, start_error_ui, cycles, code_offset, slot_phase)[0]
