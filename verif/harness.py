import dataclasses
import json
import os

from cocotb.triggers import ReadOnly, Timer

from model.sequencer import BIAS_WAIT_CYCLES, Outputs, Sequencer, State
from pll import BehaviouralPll, TuningTable

OUTPUT_PINS = ["bias_en", "bias_fast", "band", "loop_en", "preset", "lock", "lol", "cal_done", "cal_fail", "div_rst",
               "reg_rdata"]
CONTROL, STATUS, BAND, BIAS_WAIT = 0, 1, 2, 3
RESET_OUTPUTS = Outputs(State.IDLE, False, False, 0, True, False, False, False, False, False, True)


def period_fs(fref):
    return round(1e15 / fref)


class Harness:
    """Reference clock, div4 clock and storage flags around prism_ctrl, with the Python twin alongside.

    The behavioural divider is prism_lanes' rst pin wired to div_rst: it gives no div4 edge while
    div_rst is high, and starts counting at the reference edge where div_rst falls.
    """

    def __init__(self, dut, case, fref, table=None):
        self.dut = dut
        self.case = case
        self.table = table or TuningTable()
        self.pll = BehaviouralPll(self.table, period_fs(fref))
        self.twin = Sequencer()
        self.checks = []
        self.unknown = set()
        self.mismatches = 0
        self.first_mismatch = None
        self.cycle = 0
        self.out = RESET_OUTPUTS
        self.history = []
        self.in_reset = True
        self.drive_flags = True
        self.synced = False
        self.released = 0
        self.last_read = None
        self._fall_writes = []
        self._read_address = None
        self._presented = STATUS
        self._next_edges = 0
        self._next_flags = (False, False, False, False)
        self._next_restart = False
        self._twin_updates = []
        self._reset_request = None

    # CHECKS

    def check(self, name, ok, detail=""):
        self.checks.append({"check": name, "ok": bool(ok), "detail": detail})
        self.dut._log.info("%s: %s: %s %s", self.case, "pass" if ok else "FAIL", name, detail)

    def check_twin(self):
        detail = "" if self.first_mismatch is None else f"first at cycle {self.first_mismatch}"
        self.check("RTL and model/sequencer.py agree on every output in every cycle",
                   self.mismatches == 0, f"{self.mismatches} cycles differ {detail}".strip())

    def save(self):
        path = os.environ.get("LOGIC_RESULTS")
        if not path:
            raise RuntimeError("LOGIC_RESULTS is not set")
        record = {"case": self.case, "checks": self.checks, "unknown": sorted(self.unknown), "cycles": self.cycle}
        with open(path, "a") as handle:
            handle.write(json.dumps(record) + "\n")

    # PINS

    def _value(self, name):
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            self.unknown.add(name)
            return None
        return int(value)

    def read_outputs(self):
        values = {name: self._value(name) for name in OUTPUT_PINS}
        if any(value is None for value in values.values()):
            return None, values
        self.last_read = (self._presented, values["reg_rdata"])
        state = (values["reg_rdata"] >> 4) & 7 if self._presented == STATUS else None
        out = Outputs(State(state) if state is not None and state <= State.FAIL else state,
                      bool(values["bias_en"]), bool(values["bias_fast"]), values["band"], bool(values["preset"]),
                      bool(values["loop_en"]), bool(values["lock"]), bool(values["lol"]),
                      bool(values["cal_done"]), bool(values["cal_fail"]), bool(values["div_rst"]))
        return out, values

    def start(self):
        """Reset held from time zero with no clock and the storage flags undriven."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.ref_clk.value = 0
        dut.div4_clk.value = 0
        dut.fb_clk.value = 0
        dut.reg_addr.value = STATUS
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        self.synced = True

    def drive_inputs(self):
        dut = self.dut
        stup, stdn, top, bottom = self._next_flags
        dut.stup.value = int(stup)
        dut.stdn.value = int(stdn)
        dut.top.value = int(top)
        dut.bottom.value = int(bottom)

    async def check_reset_outputs(self, name):
        await ReadOnly()
        out, values = self.read_outputs()
        unknown = [pin for pin, value in values.items() if value is None]
        self.check(name, out is not None and out == RESET_OUTPUTS,
                   f"unknown {unknown}" if unknown else f"read {out}")

    # REQUESTS FOR THE NEXT FALLING EDGE

    def write(self, address, data):
        self._fall_writes.append((address, data))

    def read(self, address):
        self._read_address = address

    def reset(self, assert_reset):
        self._reset_request = assert_reset

    def set_fref(self, fref):
        self.pll.set_period(period_fs(fref))

    # ONE REFERENCE CYCLE

    async def run_cycle(self):
        dut = self.dut
        period = self.pll.period_fs

        # RISING EDGE
        dut.ref_clk.value = 1
        await ReadOnly()
        self.cycle += 1
        out, _ = self.read_outputs()
        out = self._compare(out)

        # A case begins on whatever the last one left, so the loop sees reset values until its own reset.
        if out is None or not self.synced:
            out = RESET_OUTPUTS
        self.out = out
        self.history.append((out, self._next_flags))
        for update in self._twin_updates:
            update()
        self._twin_updates = []

        # DIV4 EDGES AND FALLING EDGE
        start, advance = self.pll.cycle(out.band, out.loop_en, out.div_rst)
        half = period // 2
        events = []
        running = start is not None
        div4 = BehaviouralPll.div4_times(start, advance, period) if running else [(1, 0)]  # held low in reset
        for offset, level in div4:
            offset = min(max(offset, 1), period - 1)
            if offset == half:
                offset += 1
            events.append((offset, 0, level))
        events.append((half, 1, None))
        events.sort()

        rises = 0
        now = 0
        for offset, kind, level in events:
            if offset > now:
                await Timer(offset - now, unit="fs")
                now = offset
            if kind == 0:
                if running or level == 0:
                    dut.div4_clk.value = level
                    rises += level
            else:
                await self._fall()
                # div_rst rises with a reset, and the divider gives no more edges.
                running = running and not self.in_reset
        self._next_edges = rises
        await Timer(period - now, unit="fs")

    async def _fall(self):
        dut = self.dut
        dut.ref_clk.value = 0
        self._next_flags = self.pll.flags
        if self.drive_flags:
            self.drive_inputs()

        # register access
        self._next_restart = False
        if self._fall_writes:
            address, data = self._fall_writes.pop(0)
            dut.reg_addr.value = address
            dut.reg_wdata.value = data
            dut.reg_we.value = 1
            self._next_restart = address == CONTROL and bool(data & 2)
            if address == CONTROL:
                self._twin_updates.append(lambda: setattr(self.twin, "relock", bool(data & 1)))
            elif address == BIAS_WAIT:
                self._twin_updates.append(lambda: setattr(self.twin, "bias_wait", data))
        else:
            address = STATUS if self._read_address is None else self._read_address
            self._read_address = None
            dut.reg_addr.value = address
            dut.reg_wdata.value = 0
            dut.reg_we.value = 0
        self._presented = address

        # reset pin
        if self._reset_request is not None:
            assert_reset, self._reset_request = self._reset_request, None
            if assert_reset:
                state = getattr(self.out.state, "name", self.out.state) if self.synced else "left by the last case"
                dut.rst_n.value = 0
                dut.div4_clk.value = 0  # div_rst rises with the reset, and the divider holds div4 low
                self.in_reset = True
                self.synced = True
                self.twin.reset()
                self.twin.relock = True
                self.twin.bias_wait = BIAS_WAIT_CYCLES
                self._fall_writes = []
                await self.check_reset_outputs(f"outputs at their reset values at once after reset in state {state}")
            else:
                dut.rst_n.value = 1
                self.in_reset = False
                self.released = len(self.history)

    def _compare(self, out):
        if not self.synced:
            return out
        if self.in_reset:
            expected = RESET_OUTPUTS
        else:
            expected = self.twin.cycle(self._next_edges, *self._next_flags, restart=self._next_restart)
        if out is not None and out.state is None:
            out = dataclasses.replace(out, state=expected.state)
        if out != expected:
            self.mismatches += 1
            if self.first_mismatch is None:
                self.first_mismatch = self.cycle
                self.dut._log.warning("%s: cycle %d: RTL %s, model %s", self.case, self.cycle, out, expected)
        return out

    # LONGER STEPS

    async def run(self, cycles):
        for _ in range(cycles):
            await self.run_cycle()

    async def run_until(self, predicate, limit):
        """Cycles until predicate(outputs) holds, or None after limit cycles."""
        for count in range(1, limit + 1):
            await self.run_cycle()
            if predicate(self.out):
                return count
        return None

    async def power_up(self, reset_cycles=4):
        """Reset held over a few reference cycles with the flags driven, then released."""
        self.reset(True)
        await self.run(reset_cycles)
        self.reset(False)
        await self.run_cycle()
