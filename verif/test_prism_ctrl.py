import functools

import cocotb
from cocotb.triggers import Timer

from harness import BIAS_WAIT, CONTROL, Harness
from model import sequencer as seq
from model.sequencer import State
from pll import CODES, PRESET_CODE, TuningTable

TABLE = TuningTable()
LOCK_LIMIT_S = 2e-6  # the specification's lock time
RESIDUAL_LIMIT = 0.028  # search residual budget
CLOSE_CYCLES = seq.RESET_SYNC_CYCLES + 1 + seq.BIAS_WAIT_CYCLES + seq.SEARCH_CYCLES

# Out of range, the cells step from the preset to a rail once a slot of 8 cycles, then hold it for
# LOL_CYCLES. One slot and 64 cycles are added for the slot phase and the first acquisition.
CAL_FAIL_BOUND = CLOSE_CYCLES + (CODES - PRESET_CODE + 1) * 8 + seq.LOL_CYCLES + 64


def centre(band):
    return TABLE.frequency(band, PRESET_CODE)


def boundary_fref(band, counts):
    """Reference whose target lies `counts` div4 counts above the boundary of band and band + 1."""
    boundary = (centre(band) + centre(band + 1)) / 2
    return boundary * (1 + counts / seq.TARGET_COUNT) / 12


def case(name, fref, test_name=None):
    def wrap(body):
        @functools.wraps(body)
        async def run(dut):
            bench = Harness(dut, name, fref, TABLE)
            try:
                await body(bench)
                bench.check_twin()
            except Exception as error:
                bench.check("case ran to its end", False, repr(error))
                raise
            finally:
                bench.save()
        if test_name:
            run.__name__ = run.__qualname__ = test_name
        return cocotb.test()(run)
    return wrap


def check_lock_rule(bench):
    """lock rises at the 32nd step-free edge in a row after loop_en, by the sampled flags alone."""
    history = bench.history
    since = range(bench.released, len(history))
    closed = next((i for i in since if history[i][0].loop_en), None)
    rise = next((i for i in since if history[i][0].lock), None)
    if closed is None or rise is None:
        bench.check("lock after 32 step-free cycles", False, "the loop never closed or never locked")
        return
    run, expected = 0, None
    for i in range(closed + 1, len(history)):
        stup, stdn, _, _ = history[i][1]
        run = 0 if (stup or stdn) else run + 1
        if run == seq.LOCK_CYCLES:
            expected = i
            break
    bench.check("lock after 32 step-free cycles", rise == expected,
                f"loop closed at edge {closed}, lock at {rise}, expected {expected}")


async def lock_from_reset(bench, label=""):
    await bench.power_up()
    start = bench.cycle
    cycles = await bench.run_until(lambda out: out.lock, 1200)
    if cycles is None:
        bench.check(f"lock{label}", False, "no lock in 1200 cycles")
        return None
    seconds = cycles * bench.pll.period_fs * 1e-15
    bench.check(f"lock{label} within 2 us of reset", seconds <= LOCK_LIMIT_S,
                f"{seconds * 1e6:.3f} us, band {bench.out.band}, from edge {start}")
    return cycles


# RESET

@cocotb.test()
async def reset_outputs_known(dut):
    bench = Harness(dut, "reset: no unknown output", 312.5e6, TABLE)
    try:
        bench.start()
        bench.drive_flags = False
        await Timer(1, unit="ns")
        await bench.check_reset_outputs("outputs at reset values with no clock and the flags undriven")
        await Timer(1, unit="ns")
        await bench.run(4)
        bench.drive_flags = True
        bench.reset(False)
        await bench.run(200)
        reads = {}
        for address in range(17):
            if address < 16:
                bench.read(address)
            await bench.run_cycle()
            if address:
                reads[bench.last_read[0]] = bench.last_read[1]
        known = sorted(reads) == list(range(16))
        bench.check("every register reads a known value", known and not bench.unknown, f"{reads}")
        bench.check("control and bias wait read their reset values",
                    reads[CONTROL] == 1 and reads[BIAS_WAIT] == seq.BIAS_WAIT_CYCLES, f"{reads}")
        bench.check("unused addresses read zero", all(reads[a] == 0 for a in range(4, 16)), f"{reads}")
        bench.check("no output unknown during or after reset", not bench.unknown, f"{sorted(bench.unknown)}")
        bench.check_twin()
    except Exception as error:
        bench.check("case ran to its end", False, repr(error))
        raise
    finally:
        bench.save()


@case("reset from every sequencer state", 225e6)
async def reset_from_every_state(bench):
    await bench.power_up()
    for state in State:
        reached = await bench.run_until(lambda out: out.state == state, CAL_FAIL_BOUND)
        bench.check(f"state {state.name} reached", reached is not None)
        if state in (State.BIAS, State.SEARCH, State.LOOP):
            await bench.run(5)
        bench.reset(True)
        await bench.run(3)
        bench.reset(False)
    await bench.run(40)
    bench.check("bias enabled again after the last reset", bench.out.bias_en and bench.out.state == State.BIAS)
    bench.check("no output unknown", not bench.unknown, f"{sorted(bench.unknown)}")


# CASE 5: THE SEARCH WAITS FOR THE BIAS

def div4_synchronised(bench):
    """The div4-domain reset synchroniser's output, now."""
    value = bench.dut.div4_rst_n.value
    return int(value) if value.is_resolvable else None


async def check_bias_wait(bench, wait, label):
    outs, synced = [], []

    def searching(out):
        outs.append(out)
        synced.append(div4_synchronised(bench))
        return out.state == State.SEARCH

    first_trial = await bench.run_until(searching, 400)
    if first_trial is None:
        bench.check(f"search starts{label}", False, "no search in 400 cycles")
        return
    fast = [out.bias_fast for out in outs]
    bench.check(f"bias_fast high for exactly {wait} cycles{label}", sum(fast) == wait and fast[-1] is False,
                f"{sum(fast)} cycles")
    before = outs[:-1]
    bench.check(f"band, loop and cells held until the bias is released{label}",
                all(out.band == 0 and out.preset and not out.loop_en for out in before))
    bench.check(f"first trial on the edge where bias_fast falls{label}",
                outs[-1].band == 32 and outs[-2].bias_fast and not outs[-1].bias_fast and outs[-1].bias_en)
    started = next(i for i, out in enumerate(outs) if out.bias_en)
    bench.check(f"bias_en held from the bias step on{label}", all(out.bias_en for out in outs[started:]))

    # The divider's reset falls with bias_fast, so div4 runs through the first trial's settling cycles.
    bench.check(f"div_rst high through the bias wait and falling at the first trial{label}",
                all(out.div_rst for out in before) and not outs[-1].div_rst,
                f"high in {sum(out.div_rst for out in before)} of {len(before)} cycles before the search")
    bench.check(f"div4 reset synchroniser held through the bias wait and released in the search's first cycle{label}",
                all(value == 0 for value in synced[:-1]) and synced[-1] == 1, f"{synced[-3:]} at the last three edges")
    counting = []
    await bench.run_until(lambda out: counting.append(out) or len(counting) == seq.TRIAL_CYCLES, seq.TRIAL_CYCLES)
    bench.check(f"div_rst low while the first trial counts{label}", not any(out.div_rst for out in counting),
                f"{sum(out.div_rst for out in counting)} cycles high")
    bench.check(f"the first trial counts div4 edges{label}", bench.twin.last_count is not None and bench.twin.last_count > 0,
                f"count {bench.twin.last_count}")


@case("case 5: the search waits for the bias", 375e6)
async def search_waits_for_bias(bench):
    await bench.power_up()
    await check_bias_wait(bench, seq.BIAS_WAIT_CYCLES, "")
    bench.reset(True)
    await bench.run(3)
    bench.reset(False)
    await bench.run(2)
    bench.write(BIAS_WAIT, 120)
    await check_bias_wait(bench, 120, " (bias wait register at 120)")


# R3: TARGET ONE COUNT EITHER SIDE OF A BAND BOUNDARY

def boundary_case(band, counts):
    side = "below" if counts < 0 else "above"
    end = "low" if band < 32 else "high"
    fref = boundary_fref(band, counts)

    @case(f"R3: {end} end, target one count {side} the boundary of bands {band} and {band + 1}", fref,
          f"boundary_{end}_{side}")
    async def body(bench):
        cycles = await lock_from_reset(bench)
        if cycles is None:
            return
        target = 12 * bench.pll.fref
        residual = centre(bench.out.band) / target - 1
        bench.check("search residual within 2.8%", abs(residual) <= RESIDUAL_LIMIT,
                    f"band {bench.out.band}, {100 * residual:+.2f}% at fref {bench.pll.fref / 1e6:.3f} MHz")
        code = bench.pll.code()
        bench.check("storage code off the rails at lock", 0 < code < CODES, f"code {code}")
        check_lock_rule(bench)
        await bench.run(300)
        bench.check("lock held without lol or cal_fail for 300 cycles",
                    all(out.lock and not out.lol and not out.cal_fail for out, _ in bench.history[-300:]))

    return body


boundary_low_below = boundary_case(0, -1)
boundary_low_above = boundary_case(0, 1)
boundary_high_below = boundary_case(62, -1)
boundary_high_above = boundary_case(62, 1)


# A TIE COUNTS AS SLOW

@case("a first trial that counts exactly 96 keeps its bit", centre(32) / 12 * (1 + 1e-5), "tie_counts_as_slow")
async def tie_counts_as_slow(bench):
    await bench.power_up()
    started = await bench.run_until(lambda out: out.state == State.SEARCH, 400)
    bench.check("search starts", started is not None)
    await bench.run(seq.TRIAL_CYCLES)
    count = bench.twin.last_count
    bench.check("first trial at band 32 counts 96 and keeps its bit, so band 48 follows",
                count == seq.TARGET_COUNT and bench.out.band == 48, f"count {count}, next band {bench.out.band}")
    if await bench.run_until(lambda out: out.lock, 800) is not None:
        bench.check("lock at band 32 or 33, the bands within a count of the target", bench.out.band in (32, 33),
                    f"band {bench.out.band}")


# LOCK FLAG

@case("lock flag after 32 step-free cycles", 312.5e6)
async def lock_flag(bench):
    if await lock_from_reset(bench) is not None:
        check_lock_rule(bench)
        await bench.run(100)
        bench.check("lock held once set", all(out.lock for out, _ in bench.history[-100:]))


# R8: REFERENCE OUT OF RANGE

def out_of_range_case(fref, band, label):
    @case(f"R8: reference 10% {label} the range ends in cal_fail", fref, f"out_of_range_{label}")
    async def body(bench):
        await bench.power_up()
        cycles = await bench.run_until(lambda out: out.cal_fail, CAL_FAIL_BOUND)
        bench.check(f"cal_fail within {CAL_FAIL_BOUND} cycles", cycles is not None, f"after {cycles} cycles")
        if cycles is None:
            return
        out = bench.out
        bench.check("loop left closed at the end band", out.state == State.FAIL and out.loop_en
                    and not out.preset and out.band == band and out.lol and not out.lock, f"{out}")
        await bench.run(400)
        bench.check("no new search for 400 cycles", all(
            o.state == State.FAIL and o.loop_en and not o.preset and o.band == band and o.cal_fail
            for o, _ in bench.history[-400:]))

    return body


out_of_range_below = out_of_range_case(0.9 * 250e6, 0, "below")
out_of_range_above = out_of_range_case(1.1 * 375e6, 63, "above")


# CASE 4: THE REFERENCE MOVES ACROSS THE RANGE AFTER LOCK

def moved_case(start, end, start_band, end_band):
    @case(f"case 4: reference moved from {start / 1e6:.0f} to {end / 1e6:.0f} MHz after lock at band {start_band}", start,
          f"moved_{start / 1e6:.0f}_to_{end / 1e6:.0f}")
    async def body(bench):
        if await lock_from_reset(bench) is None:
            return
        bench.check(f"first lock at band {start_band}", bench.out.band == start_band, f"band {bench.out.band}")
        bench.set_fref(end)
        lost = await bench.run_until(lambda out: out.lol, 800)
        bench.check("loss of lock after the move", lost is not None, f"after {lost} cycles")
        if lost is None:
            return
        out = bench.out
        bench.check("new search, no cal_fail", out.state == State.SEARCH and out.preset and not out.loop_en
                    and not out.cal_fail and not out.lock, f"{out}")
        locked = await bench.run_until(lambda out: out.lock or out.cal_fail, 800)
        out = bench.out
        bench.check(f"lock again at band {end_band}, no cal_fail", locked is not None and out.lock
                    and out.band == end_band and not out.cal_fail and out.lol, f"{out}")

    return body


moved_up = moved_case(250e6, 375e6, 0, 63)
moved_down = moved_case(375e6, 250e6, 63, 0)


@case("relock disabled, then a restart from the control register", 250e6)
async def relock_disabled(bench):
    if await lock_from_reset(bench) is None:
        return
    bench.write(CONTROL, 0)
    bench.set_fref(375e6)
    lost = await bench.run_until(lambda out: out.lol, 800)
    bench.check("loss of lock after the move", lost is not None, f"after {lost} cycles")
    await bench.run(300)
    bench.check("loop held closed at its band with no search", all(
        o.state == State.LOOP and o.loop_en and not o.preset and o.band == 0 and o.lol and not o.cal_fail
        for o, _ in bench.history[-300:]))
    bench.write(CONTROL, 3)
    await bench.run(2)
    out = bench.out
    bench.check("restart clears lol and starts a search", out.state == State.SEARCH and not out.lol and out.preset,
                f"{out}")
    locked = await bench.run_until(lambda out: out.lock, 800)
    bench.check("lock at band 63 after the restart", locked is not None and bench.out.band == 63, f"{bench.out}")
