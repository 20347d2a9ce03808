import math
import sys

import numpy as np

import blocks
import measure

OFF = 1e-6
START = 1e-9 + OFF
HOLD = 300e-9
AFTER = 1.5e-6
TOLERANCE = 0.005
WAIT_REFERENCE = 375e6
WAIT_MARGIN = 1.5
DRIVER = "INVx4_ASAP7_75t_L"
FIRST_BAND = 32
PRESET = 16
FEED_PORTS = " ".join([f"b{bit}" for bit in range(6)] + [f"s{cell}" for cell in range(blocks.CODES)] + ["iref vring vicp vdd 0"])


def bias_deck(corner, name):
    release = START + HOLD
    stop = release + AFTER
    # The kit inverters invert their sources. The operating point is taken with the bias running,
    # because with it off the feed's nodes float and at ff and -40 C the transient stalled at its
    # first step. It is then switched off for OFF with fast high, which parks pgate at vdd as
    # a reset does, before the start-up that is measured.
    # Without KLU: on this deck of twenty transistors KLU took 48 s of cpu against 2.4 s.
    lines = ["* prism-lanes bias start-up", f'.include "{corner.header}"', f'.include "{corner.netlist}"',
             ".option method=trap",
             "vdd vdd 0 {vdd}", "vdd_drive vdd_drive 0 {vdd}",
             f"ven_source en_source 0 pwl(0 0 1n 0 1.02n {{vdd}} {START:.6g} {{vdd}} {START + 20e-12:.6g} 0)",
             f"vfast_source fast_source 0 pwl(0 0 {release:.6g} 0 {release + 20e-12:.6g} {{vdd}})",
             f"xen_driver 0 vdd_drive en_source en {DRIVER}", f"xfast_driver 0 vdd_drive fast_source fast {DRIVER}",
             "xbias en fast bias_out vdd 0 bias", "vsense bias_out iref 0",

             # the ring's own feed at the first search trial, its supply node held where the stages keep it
             *[f"vb{bit} b{bit} 0 {{vdd*{(FIRST_BAND >> bit) & 1}}}" for bit in range(6)],
             *[f"vs{cell} s{cell} 0 {{vdd*{int(PRESET > cell)}}}" for cell in range(blocks.CODES)],
             f"xfeed {FEED_PORTS} ring_feed", "vring_hold vring 0 {0.57*vdd}",
             ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
             f"tran 20p {stop:.6g} 0 1n", f"wrdata {name}.txt v(en) v(fast) i(vsense) i(vring_hold)",
             f"echo {blocks.DONE}", ".endc", ".end", ""]
    return "\n".join(lines), release, stop


def edge_time(time, wave, vdd, rising=True, after=0.0):
    found = [edge for edge in measure.crossings(time, wave, vdd / 2, rising) if edge >= after]
    if len(found) != 1:
        raise ValueError(f"expected one {'rising' if rising else 'falling'} edge, found {len(found)}")
    return float(found[0])


def settled_value(time, wave, release, span=10e-9):
    window = (time >= release - span) & (time <= release)
    if np.count_nonzero(window) < 3:
        raise ValueError("too few points before the release")
    return float(np.mean(wave[window]))


def settle_time(time, wave, start, release, tolerance=TOLERANCE):
    """Time from start to the last excursion beyond tolerance of the value held at release."""
    final = settled_value(time, wave, release)
    if final == 0:
        raise ValueError("the current is zero at the release")
    window = (time >= start) & (time <= release)
    outside = np.nonzero(np.abs(wave[window] / final - 1) > tolerance)[0]
    if outside.size == 0:
        raise ValueError("no excursion after the start, so the start-up was not seen")
    last = time[window][outside[-1]]
    if last > release - 0.2 * (release - start):
        raise ValueError(f"still outside {tolerance:.1%} at {last:.4g} s, too near the release")
    return float(last - start)


def release_step_pct(time, wave, release, span):
    final = settled_value(time, wave, release)
    window = (time > release) & (time <= release + span)
    if np.count_nonzero(window) < 3:
        raise ValueError("too few points after the release")
    return float(np.max(np.abs(wave[window] / final - 1)) * 100)


def main():
    corner = blocks.corner_from_environment()
    deck, release, stop = bias_deck(corner, "bias")
    _, cpu = blocks.run_spice(deck, corner.folder, "bias", needed=stop - 0.1e-9)
    waves = measure.read_wrdata(corner.folder / "bias.txt", ["v(en)", "v(fast)", "i(vsense)", "i(vring_hold)"])
    time = waves["time"]
    if time[-1] < stop * 0.999:
        raise RuntimeError(f"the transient stopped at {time[-1]:.4g} s")
    enabled = edge_time(time, waves["v(en)"], corner.vdd, after=START - 1e-9)
    released = edge_time(time, waves["v(fast)"], corner.vdd, rising=False)

    # ngspice counts a source's current from + through it, so the sense reads the reference as positive
    iref, ring = waves["i(vsense)"], waves["i(vring_hold)"]
    settle = max(settle_time(time, iref, enabled, released), settle_time(time, ring, enabled, released))
    step = max(release_step_pct(time, iref, released, AFTER * 0.9), release_step_pct(time, ring, released, AFTER * 0.9))

    print(f"iref_ua = {settled_value(time, iref, released) * 1e6:.3f}")
    print(f"ring_current_ua = {settled_value(time, ring, released) * 1e6:.2f}")
    print(f"settle_fast_ns = {settle * 1e9:.2f}")
    cycles = math.ceil(settle * WAIT_REFERENCE)
    print(f"settle_cycles_375 = {cycles}")
    print(f"bias_wait_cycles = {math.ceil(cycles * WAIT_MARGIN)}")
    print(f"release_step_pct = {step:.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
