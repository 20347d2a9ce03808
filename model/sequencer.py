from dataclasses import dataclass
from enum import IntEnum

BIAS_WAIT_CYCLES = 75
SETTLE_CYCLES = 4
COUNT_CYCLES = 32
TARGET_COUNT = 96
LOCK_CYCLES = 32
LOL_CYCLES = 256

BANDS = 64
BAND_BITS = 6

# The reset is released through two reference flops, and the div4 count reaches the
# reference domain through a Gray-coded counter and two flops, so both arrive two cycles late.
RESET_SYNC_CYCLES = 2
COUNT_SYNC_CYCLES = 2

TRIAL_CYCLES = SETTLE_CYCLES + COUNT_CYCLES
SEARCH_CYCLES = (BAND_BITS + 1) * TRIAL_CYCLES


class State(IntEnum):
    IDLE = 0
    BIAS = 1
    SEARCH = 2
    BRACKET = 3
    LOOP = 4
    FAIL = 5


@dataclass(frozen=True)
class Outputs:
    state: State
    bias_en: bool
    bias_fast: bool
    band: int
    preset: bool
    loop_en: bool
    lock: bool
    lol: bool
    cal_done: bool
    cal_fail: bool
    div_rst: bool  # the divider held in reset, from reset until the first search starts


class Sequencer:
    def __init__(self, bias_wait=BIAS_WAIT_CYCLES, relock=True):
        self.bias_wait = bias_wait
        self.relock = relock
        self.reset()

    def reset(self):
        self.state = State.IDLE
        self.bias_en = False
        self.bias_fast = False
        self.band = 0
        self.preset = True
        self.loop_en = False
        self.lock = False
        self.lol = False
        self.cal_done = False
        self.cal_fail = False
        self.div_rst = True
        self._reset_sync = RESET_SYNC_CYCLES
        self._edges = [0] * COUNT_SYNC_CYCLES
        self._timer = 0
        self._phase = 0
        self._count = 0
        self._trial = 0
        self._found = 0
        self._held_count = 0
        self._kept_last = False
        self._lock_count = 0
        self._rail_count = 0
        self.last_count = None

    def outputs(self):
        return Outputs(self.state, self.bias_en, self.bias_fast, self.band, self.preset, self.loop_en,
                       self.lock, self.lol, self.cal_done, self.cal_fail, self.div_rst)

    # SEARCH START

    def _start_search(self):
        self.state = State.SEARCH
        self.div_rst = False
        self.band = 1 << (BAND_BITS - 1)
        self.preset = True
        self.loop_en = False
        self.lock = False
        self.cal_done = False
        self._phase = 0
        self._count = 0
        self._trial = 0
        self._found = 0

    def _close_loop(self, band):
        self.state = State.LOOP
        self.band = band
        self.preset = False
        self.loop_en = True
        self.cal_done = True
        self._lock_count = 0
        self._rail_count = 0

    # ONE REFERENCE EDGE

    def cycle(self, div4_edges, stup, stdn, top, bottom, restart=False):
        if isinstance(div4_edges, (bool, str)) or int(div4_edges) != div4_edges or div4_edges < 0:
            raise ValueError(f"div4_edges must be a count, not {div4_edges!r}")
        self._edges.append(int(div4_edges))
        edges = self._edges.pop(0)

        if self._reset_sync:
            self._reset_sync -= 1
            return self.outputs()

        if restart and self.state in (State.LOOP, State.FAIL):
            self.lol = False
            self.cal_fail = False
            self._start_search()
            return self.outputs()

        if self.state == State.IDLE:
            self.state = State.BIAS
            self.bias_en = True
            self.bias_fast = True
            self._timer = 1

        elif self.state == State.BIAS:
            if self._timer >= self.bias_wait:
                self.bias_fast = False
                self._start_search()
            else:
                self._timer += 1

        elif self.state in (State.SEARCH, State.BRACKET):
            self._search_cycle(edges)

        elif self.state == State.LOOP:
            self._loop_cycle(bool(stup), bool(stdn), bool(top), bool(bottom))

        return self.outputs()

    def _search_cycle(self, edges):
        count = self._count + (edges if self._phase >= SETTLE_CYCLES else 0)
        if self._phase < TRIAL_CYCLES - 1:
            self._phase += 1
            self._count = count
            return
        self._phase = 0
        self._count = 0
        self.last_count = count

        # binary trials, a tie counts as slow
        if self.state == State.SEARCH:
            bit = 1 << (BAND_BITS - 1 - self._trial)
            kept = count <= TARGET_COUNT
            if kept:
                self._found |= bit
            self._trial += 1
            if self._trial < BAND_BITS:
                self.band = self._found | (bit >> 1)
                return
            self._held_count = count
            self._kept_last = kept
            self.state = State.BRACKET
            self.band = min(self._found + 1, BANDS - 1) if kept else self._found
            return

        # nearer of the two bracketing bands, a tie keeps the lower
        low = self._found
        if low == BANDS - 1:
            self._close_loop(low)
            return
        if self._kept_last:
            low_count, high_count = self._held_count, count
        else:
            low_count, high_count = count, self._held_count
        nearer_high = abs(high_count - TARGET_COUNT) < abs(low_count - TARGET_COUNT)
        self._close_loop(low + 1 if nearer_high else low)

    def _loop_cycle(self, stup, stdn, top, bottom):
        if stup or stdn:
            self._lock_count = 0
        elif self._lock_count < LOCK_CYCLES - 1:
            self._lock_count += 1
        else:
            self.lock = True

        if not ((top and stup) or (bottom and stdn)):
            self._rail_count = 0
            return
        if self._rail_count < LOL_CYCLES - 1:
            self._rail_count += 1
            return

        # rail held for LOL_CYCLES
        self.lol = True
        self.lock = False
        self._lock_count = 0
        self._rail_count = 0
        out_of_range = (self.band == 0 and bottom and stdn) or (self.band == BANDS - 1 and top and stup)
        if out_of_range:
            self.cal_fail = True
            self.state = State.FAIL
        elif self.relock:
            self._start_search()
