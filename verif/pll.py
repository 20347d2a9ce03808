import csv
import dataclasses
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.loop import DIVIDE, Loop, LoopParameters  # noqa: E402

TABLE = ROOT / "tests" / "cases" / "tuning_synthetic.csv"
BANDS = 64
CODES = 32
PRESET_CODE = 16
KP = 0.25
RC_S = 1.6e-9
WINDOW_UI = 0.125
FS = 1e-15


class TuningTable:
    """Oscillator frequency by band, linear in the storage code between code 0 and code 32."""

    def __init__(self, path=TABLE):
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != ["band", "f_code0_hz", "f_code32_hz"]:
                raise ValueError(f"{path}: unexpected columns {reader.fieldnames}")
            rows = [(int(row["band"]), float(row["f_code0_hz"]), float(row["f_code32_hz"])) for row in reader]
        if [band for band, _, _ in rows] != list(range(BANDS)):
            raise ValueError(f"{path}: bands must run 0..{BANDS - 1} in order")
        for band, low, high in rows:
            if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
                raise ValueError(f"{path}: band {band} has no rising code range ({low}, {high})")
        self.low = [low for _, low, _ in rows]
        self.high = [high for _, _, high in rows]

    def frequency(self, band, code):
        if not (0 <= band < BANDS and 0 <= code <= CODES):
            raise ValueError(f"band {band} or code {code} out of range")
        return self.low[band] + (self.high[band] - self.low[band]) * code / CODES

    def step_ui(self, band, fref):
        """Phase drift per reference cycle of one storage step, output UI."""
        return DIVIDE * (self.frequency(band, 1) - self.frequency(band, 0)) / (DIVIDE * fref)


class BehaviouralPll:
    """Ring, divider, pump and storage bank with the sampled loop's equations.

    The loop is open while loop_en is low: the storage cells hold the preset code and the
    ring runs free at its band. Once closed, model.loop.Loop carries the phase error and the
    code, one reference cycle a call. Output phase is counted in output UI from time zero.
    The divider counts output UI from the reference edge at which its reset falls, and gives
    no div4 edge while its reset is high.
    """

    def __init__(self, table, period_fs):
        self.table = table
        self.period_fs = int(period_fs)
        self.phase = 0.0
        self.divider = None  # divider phase in output UI, None while the divider is in reset
        self.loop = None
        self.flags = (False, False, False, False)

    @property
    def fref(self):
        return 1 / (self.period_fs * FS)

    def set_period(self, period_fs):
        self.period_fs = int(period_fs)
        if self.loop is not None:
            self.loop.parameters = dataclasses.replace(self.loop.parameters, fref=self.fref)

    def code(self):
        return PRESET_CODE if self.loop is None else self.loop.code

    def _parameters(self, band):
        return LoopParameters(fref=self.fref, kp=KP, rc_s=RC_S, step_ui=self.table.step_ui(band, self.fref),
                              window_ui=WINDOW_UI, lock_code=PRESET_CODE, codes=CODES)

    def start_error(self):
        """Feedback lag at this reference edge, from the divider's phase, wrapped to +-6 UI."""
        lag = (-(self.divider or 0.0)) % DIVIDE
        return lag - DIVIDE if lag >= DIVIDE / 2 else lag

    def cycle(self, band, loop_en, divider_reset=False):
        """Runs the reference cycle after an edge, with the divider in reset or running through it.

        Returns (divider phase at the edge, None while in reset; output phase advance), both in
        output UI. flags then hold the comparator decisions and rails of this edge, as the logic
        samples them at the next edge.
        """
        if divider_reset:
            self.divider = None
        elif self.divider is None:
            self.divider = 0.0
        if not loop_en:
            self.loop = None
            self.flags = (False, False, False, False)
            advance = self.table.frequency(band, PRESET_CODE) * self.period_fs * FS
        else:
            if self.loop is None:
                self.loop = Loop(self._parameters(band), self.start_error(), PRESET_CODE)
            loop = self.loop
            stup, stdn = loop.stup, loop.stdn
            before = loop.error

            def drift(code):
                return self.table.frequency(band, code) * self.period_fs * FS - DIVIDE

            after = loop.advance(drift)
            self.flags = (stup, stdn, loop.top, loop.bottom)
            advance = DIVIDE + before - after
        self.phase += advance
        start = self.divider
        if start is not None:
            self.divider += advance
        return start, advance

    @staticmethod
    def div4_times(start, advance, period_fs):
        """Rising and falling div4 edges in the cycle, as (offset in fs, level), in time order."""
        if advance <= 0:
            raise ValueError(f"output phase must advance, got {advance} UI")
        events = []
        first = math.floor(start / 2) + 1
        for half in range(first, math.floor((start + advance) / 2) + 1):
            offset = round((half * 2 - start) / advance * period_fs)
            events.append((offset, 1 if half % 2 == 0 else 0))
        return events
