import math
import re
import sys

import blocks
import measure

CHUNKS = 3
GAMMA_BANDS = (0, 32, 63)
LOCK_POINTS = ((3.0e9, "3g0"), (4.5e9, "4g5"))
STEPS_PER_CYCLE = 50

# The step of the chunk that runs the top band, band 63 at code 32, at the rule's limit for each
# corner's top band; the other chunks step at their own fastest point (chunk_fastest). A round 4 ps
# put a slot edge of every chunk on the step grid and stopped at 32 ns ("timestep too small").
# With R and C 20% low the slow corner's top band runs at 6.66 GHz, not 5.4 GHz.
STEP = {"tt": 3.1e-12, "ss": 3.6e-12, "ff": 2.6e-12}
PASSIVES_STEP = {("ss", 0.8): 2.9e-12}


def top_step(name, rscale):
    return PASSIVES_STEP.get((name, rscale), STEP[name])


def sweep():
    """Code 0 up the bands, then code 32 up again: one path with a single jump."""
    return [(band, code) for code in (0, blocks.CODES) for band in range(blocks.BANDS)]


def split(points, parts):
    """Contiguous pieces of the path with about the same number of slots each."""
    slots = [len(blocks.tuning_schedule(points[:index + 1])) for index in range(len(points))]
    pieces, start = [], 0
    for part in range(1, parts):
        target = slots[-1] * part / parts
        stop = next(index for index in range(start + 1, len(points)) if slots[index] >= target)
        pieces.append(points[start:stop])
        start = stop
    pieces.append(points[start:])
    return pieces


def run_order(chunks):
    """The chunk with the top point (band 63, code 32) first, then the others along the path."""
    top = (blocks.BANDS - 1, blocks.CODES)
    return sorted(range(len(chunks)), key=lambda index: (top not in chunks[index], index))


def chunk_fastest(points, measured):
    """An upper estimate of the fastest point of a chunk from the chunks measured before it, or None.

    The ring is faster at a higher band and at a higher code, so a point measured at or above both
    bounds it. A code 0 point with none above it takes the code 32 reading of its band times the
    largest code 0 to code 32 ratio measured so far, which grows slowly with the band.
    """
    ratios = [measured[band, 0] / measured[band, blocks.CODES] for band, code in measured
              if code == 0 and (band, blocks.CODES) in measured]
    estimates = []
    for band, code in points:
        found = [frequency for (at, level), frequency in measured.items() if at >= band and level >= code]
        if code == 0 and ratios and (band, blocks.CODES) in measured:
            found.append(measured[band, blocks.CODES] * max(ratios))
        if not found:
            return None
        estimates.append(min(found))
    return max(estimates) * blocks.PREDICTION_MARGIN


def deck_step(deck):
    match = re.search(r"^tran (\S+)", deck, re.M)
    if not match:
        raise RuntimeError("the tuning deck has no tran line")
    return float(match[1])


def steps_per_cycle_min(frequencies, step):
    """Steps in the shortest output cycle measured."""
    return 1 / (max(frequencies) * step)


def check_steps(fewest, step):
    if fewest < STEPS_PER_CYCLE:
        raise RuntimeError(f"{step * 1e12:.3g} ps steps leave {fewest:.2f} steps in the fastest measured cycle, "
                           f"under the {STEPS_PER_CYCLE} the step rule asks for")


def lock_point_lines(tuning, table, fins):
    """Band, code, vring and gamma at each lock point. A target outside every band is named and left
    out, since range_low, range_high or band_overlap then reports the gap."""
    lines = []
    for target, label in LOCK_POINTS:
        try:
            band, code = measure.pick_band_code(table, None, target)
        except ValueError:
            print(f"no band reaches the {target / 1e9:.1f} GHz lock point", file=sys.stderr)
            continue
        low, high = tuning[band, 0], tuning[band, blocks.CODES]
        current = blocks.ring_current(high, blocks.CODES, fins) / blocks.ring_current(low, 0, fins)
        lines += [f"lock_band_{label} = {band}", f"lock_code_{label} = {code}",
                  f"vring_{label} = {low.vring + (high.vring - low.vring) * code / blocks.CODES:.4f}",
                  f"gamma_{label} = {math.log(high.frequency / low.frequency) / math.log(current):.4f}"]
    return lines


def main():
    corner = blocks.corner_from_environment()
    chunks = split(sweep(), CHUNKS)
    # One chunk at a time, the top first, so that each later chunk steps at its own fastest point.
    parts, measured, chunk_steps = [None] * len(chunks), {}, [None] * len(chunks)
    first = top_step(corner.name, blocks.corner_scales()[0])
    for index in run_order(chunks):
        # A crossing whose top band runs faster than its corner's takes its first chunk again at the rule
        fastest = chunk_fastest(chunks[index], measured) or 1 / (STEPS_PER_CYCLE * first)
        found, cpu, chunk_steps[index] = blocks.measure_tuning_ruled(corner, chunks[index], f"tuning{index}", fastest)
        parts[index] = (found, cpu)
        measured.update({point: figure.frequency for point, figure in found.items()})
    tuning = {point: figure for found, _ in parts for point, figure in found.items()}
    table = blocks.band_table(tuning)
    fmin, fmax = measure.tuning_range(table)
    fins = blocks.feed_fins(corner.netlist.read_text())

    # RANGE AND BANDS
    print(f"fmin_ghz = {fmin / 1e9:.4f}")
    print(f"fmax_ghz = {fmax / 1e9:.4f}")
    print(f"overlap_pct = {measure.band_overlap_pct(table):.3f}")
    print(f"f_band0_c0_ghz = {tuning[0, 0].frequency / 1e9:.4f}")
    print(f"f_band63_c32_ghz = {tuning[blocks.BANDS - 1, blocks.CODES].frequency / 1e9:.4f}")
    steps = [(table[band + 1][0] / table[band][0] - 1) * 100 for band in range(blocks.BANDS - 1)]
    print(f"band_step_max_pct = {max(steps):.3f}")
    print(f"band_step_min_pct = {min(steps):.3f}")
    fine = [(top / bottom - 1) * 100 for bottom, top in table]
    print(f"fine_range_min_pct = {min(fine):.3f}")
    print(f"fine_range_max_pct = {max(fine):.3f}")
    print(f"unit_step_min_pct = {min(fine) / blocks.CODES:.4f}")
    print(f"unit_step_max_pct = {max(fine) / blocks.CODES:.4f}")

    # VRING AND GAMMA
    vring = [figure.vring for figure in tuning.values()]
    print(f"vring_c0_c32_min = {min(vring):.4f}")
    print(f"vring_c0_c32_max = {max(vring):.4f}")
    print(f"vring_c0_c32_spread_mv = {(max(vring) - min(vring)) * 1e3:.1f}")
    top = tuning[blocks.BANDS - 1, blocks.CODES].vring
    print(f"vring_band63_c32 = {top:.4f}")
    print(f"headroom_band63_c32_v = {corner.vdd - top:.4f}")
    for band in GAMMA_BANDS:
        low, high = tuning[band, 0], tuning[band, blocks.CODES]
        current = blocks.ring_current(high, blocks.CODES, fins) / blocks.ring_current(low, 0, fins)
        print(f"gamma_band{band} = {math.log(high.frequency / low.frequency) / math.log(current):.4f}")
        print(f"iring_band{band}_c0_ua = {blocks.ring_current(low, 0, fins) * 1e6:.1f}")
        print(f"iring_band{band}_c32_ua = {blocks.ring_current(high, blocks.CODES, fins) * 1e6:.1f}")
    print(f"unit_share_pct = {fins[1] / (fins[0] + 16 * fins[1]) * 100:.4f}")

    # LOCK POINTS
    for line in lock_point_lines(tuning, table, fins):
        print(line)

    # COST
    deck = blocks.tuning_deck(corner, chunks[0], first)
    netlist = corner.netlist.read_text()
    transistors = blocks.transistor_count(netlist, deck)
    outputs = [(corner.folder / f"tuning{index}.log").read_text() for index in range(CHUNKS)]
    cpu = sum(part[1] for part in parts)
    steps_run = sum(blocks.points_in(output) for output in outputs)
    print(f"transistors = {transistors}")
    print(f"ring_transistors = {blocks.transistor_count(netlist, f'xring {blocks.RING_PORTS} ring')}")
    print(f"step_cost_us = {cpu / steps_run / transistors * 1e6:.3f}")
    print(f"cpu_s = {cpu:.1f}")

    # STEP RULE, chunk by chunk
    fewest, step = min((steps_per_cycle_min([figure.frequency for figure in parts[index][0].values()],
                                            deck_step((corner.folder / f"tuning{index}.sp").read_text())),
                        deck_step((corner.folder / f"tuning{index}.sp").read_text())) for index in range(CHUNKS))
    print("chunk_steps_ps = " + " ".join(f"{value * 1e12:.3g}" for value in chunk_steps))
    print(f"steps_per_cycle_min = {fewest:.2f}")

    with open(corner.folder / "tuning.csv", "w") as table_file:
        table_file.write("band,code,frequency_hz,vring_v,power_w,iring_a\n")
        for (band, code), figure in sorted(tuning.items()):
            table_file.write(f"{band},{code},{figure.frequency:.6g},{figure.vring:.5f},{figure.power:.6g},"
                             f"{blocks.ring_current(figure, code, fins):.5g}\n")
    check_steps(fewest, step)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"tuning bench failed: {error}", file=sys.stderr)
        sys.exit(1)
