import sys
from concurrent.futures import ThreadPoolExecutor

import blocks
import measure

CHUNKS = 3


def main():
    corner = blocks.corner_from_environment()
    points = [(band, code) for band in range(blocks.BANDS) for code in (0, 16, blocks.CODES)]
    chunks = [points[index::CHUNKS] for index in range(CHUNKS)]
    with ThreadPoolExecutor(CHUNKS) as pool:
        parts = list(pool.map(lambda item: blocks.measure_tuning(corner, item[1], f"tuning{item[0]}"), enumerate(chunks)))
    tuning = {point: figure for found, _ in parts for point, figure in found.items()}
    table = blocks.band_table(tuning)
    fmin, fmax = measure.tuning_range(table)

    print(f"fmin_ghz = {fmin / 1e9:.4f}")
    print(f"fmax_ghz = {fmax / 1e9:.4f}")
    print(f"overlap_pct = {measure.band_overlap_pct(table):.3f}")
    for band in (0, 32, 63):
        print(f"f_band{band}_ghz = {tuning[band, 16].frequency / 1e9:.4f}")
        print(f"vring_band{band} = {tuning[band, 16].vring:.4f}")
    fine = [(tuning[band, blocks.CODES].frequency / tuning[band, 0].frequency - 1) * 100 for band in range(blocks.BANDS)]
    print(f"fine_range_min_pct = {min(fine):.3f}")
    steps = [(table[band + 1][0] / table[band][0] - 1) * 100 for band in range(blocks.BANDS - 1)]
    print(f"band_step_max_pct = {max(steps):.3f}")

    deck = blocks.tuning_deck(corner, chunks[0])
    transistors = blocks.transistor_count(corner.netlist.read_text(), deck)
    outputs = [(corner.folder / f"tuning{index}.log").read_text() for index in range(CHUNKS)]
    cpu = sum(part[1] for part in parts)
    steps_run = sum(blocks.points_in(output) for output in outputs)
    print(f"transistors = {transistors}")
    print(f"step_cost_us = {cpu / steps_run / transistors * 1e6:.3f}")
    print(f"cpu_s = {cpu:.1f}")

    with open(corner.folder / "tuning.csv", "w") as table_file:
        table_file.write("band,code,frequency_hz,vring_v,power_w\n")
        for (band, code), figure in sorted(tuning.items()):
            table_file.write(f"{band},{code},{figure.frequency:.6g},{figure.vring:.5f},{figure.power:.6g}\n")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"tuning bench failed: {error}", file=sys.stderr)
        sys.exit(1)
