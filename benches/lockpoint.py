import dataclasses
import os
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait

import blocks
import drift
import kick
import storage
import vring

JOBS = 3  # ngspice runs at once, one a thread
TARGETS = {"3g0": 3.0e9, "4g5": 4.5e9}


# SCHEDULE

@dataclasses.dataclass
class Task:
    needs: tuple
    work: object  # called with {name: result} of the tasks that it needs


def run_tasks(tasks, jobs=JOBS):
    """Run each task on one of `jobs` threads once every task that it needs is done; of the tasks that are
    ready, the earliest in `tasks` starts first. Returns {name: result}; the first failure is raised."""
    done, running = {}, {}
    with ThreadPoolExecutor(jobs) as pool:
        while len(done) < len(tasks):
            for name, task in tasks.items():
                if len(running) < jobs and name not in done and name not in running and all(need in done for need in task.needs):
                    running[name] = pool.submit(task.work, {need: done[need] for need in task.needs})
            if not running:
                waiting = sorted(set(tasks) - set(done))
                raise ValueError(f"tasks {', '.join(waiting)} wait on a task that is missing or waits on them")
            finished, _ = wait(list(running.values()), return_when=FIRST_COMPLETED)
            for name in [name for name, future in running.items() if future in finished]:
                done[name] = running.pop(name).result()
    return done


# FIGURES

def merge_figures(parts):
    """The figures of every part as one list of (name, value). A name that several parts print with one
    value is printed once; where their values differ, each takes its part's name as a prefix."""
    values = {}
    for part, found in parts:
        for name, value in found:
            values.setdefault(name, set()).add(value)
    merged = []
    for part, found in parts:
        for name, value in found:
            entry = (name, value) if len(values[name]) == 1 else (f"{part}_{name}", value)
            if entry not in merged:
                merged.append(entry)
    names = [name for name, _ in merged]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise ValueError(f"figures {', '.join(twice)} are printed twice with different values")
    return merged


# BENCH

def part_corner(corner, name, **changes):
    """The corner with a subfolder of the run folder of its own, since each part's decks have fixed names."""
    folder = corner.folder / name
    folder.mkdir(exist_ok=True)
    return dataclasses.replace(corner, folder=folder, **changes)


def point(pick):
    return pick.band, pick.code


def seeds(point):
    """The window over the feed's offset seeds, at the lock run's windows and feed levels."""
    return storage.window_seeds(point["corner"], point["band"], point["code"], storage.SEEDS, point["windows"], point["feed"])


def search_tasks(corner):
    """One coarse run, then the fine runs of both targets."""
    tasks = {"coarse": Task((), lambda _: blocks.coarse_tuning(corner))}
    for label, target in TARGETS.items():
        fine = part_corner(corner, f"search_{label}")
        tasks[f"search_{label}"] = Task(("coarse",), lambda done, fine=fine, target=target:
                                        blocks.band_search(fine, target, done["coarse"]))
    return tasks


def measure_tasks(corner, conditions, source):
    """Every run that measures from the picks, the longest chains first; the kick run at the top band needs no pick."""
    tasks = {}
    for label in TARGETS:
        tasks[f"storage_seeds_{label}"] = Task((f"storage_lock_{label}",), lambda done, label=label:
                                               seeds(done[f"storage_lock_{label}"]))
    for label in TARGETS:
        tasks[f"storage_lock_{label}"] = Task((f"storage_estimate_{label}",), lambda done, label=label:
                                              storage.lock_run(done[f"storage_estimate_{label}"]))
    for label in TARGETS:
        place = part_corner(corner, f"storage_{label}")
        tasks[f"storage_estimate_{label}"] = Task((f"search_{label}",), lambda done, place=place, label=label:
                                                  storage.lock_point(place, label, done[f"search_{label}"]))
    pump = part_corner(corner, "pump")
    # The kicks keep the tuning step: at the rule's 4.0 and 6.5 ps the 0.1 UI lead and lag gains
    # came out 5.6 and 6.5% apart at tt, against 1.3% at 3 ps.
    for label in ("4g5", "3g0"):
        tasks[f"kick_{label}"] = Task((f"search_{label}",), lambda done, label=label, pump=pump:
                                      kick.run_kicks(pump, *kick.lock_run(f"kick_{label}", point(done[f"search_{label}"]))))
    tasks["kick_top"] = Task((), lambda _, pump=pump: kick.run_kicks(pump, *kick.lock_run("kick_top")))
    for label, target in TARGETS.items():
        place = part_corner(corner, f"vring_{label}", fref=target / blocks.DIVIDE)
        for run in vring.RUNS:
            tasks[f"vring_{run}_{label}"] = Task((f"search_{label}",), lambda done, place=place, label=label, run=run:
                                                 vring.run(place, done[f"search_{label}"], run))
    for label in TARGETS:
        place = part_corner(corner, f"storage_{label}")
        tasks[f"storage_step_{label}"] = Task((f"search_{label}",), lambda done, place=place, label=label:
                                              storage.unit_step_at(place, done[f"search_{label}"]))
    tasks.update(drift_tasks(conditions, source))
    return tasks


def drift_tasks(conditions, source):
    """The holds at the lock condition and at the ends. With a fixed iref the ends take the locked hold's current."""
    tasks = {}
    lock_condition = conditions[0][0]
    for label in TARGETS:
        locked = drift.hold_name(label, lock_condition, lock_condition)
        for condition, place in conditions:
            name = drift.hold_name(label, condition, lock_condition)
            needs = (f"search_{label}",) + ((locked,) if source == "ideal" and name != locked else ())
            tasks[name] = Task(needs, lambda done, place=place, label=label, name=name, locked=locked:
                               drift.hold(place, *point(done[f"search_{label}"]), name,
                                          done[locked][0][0].iref if locked in done else None,
                                          drift.hold_step(place, done[f"search_{label}"])))
    return tasks


def drift_part(done, conditions, prefix):
    lock_condition = conditions[0][0]
    lines, found, worsts = [], [], []
    for label in TARGETS:
        held = {condition: done[drift.hold_name(label, condition, lock_condition)][0] for condition, _ in conditions}
        table, figures, worst = drift.report(label, *point(done[f"search_{label}"]), (lock_condition, held[lock_condition]),
                                             drift.end_rows(held), prefix)
        lines += table
        found += figures
        worsts.append(worst)
    return lines, found + drift.figures(worsts, prefix)


def main():
    started, clock = blocks.children_cpu(), time.monotonic()
    corner = blocks.corner_from_environment()
    source = os.environ.get("DRIFT_SOURCE", "bias")
    if source not in drift.SOURCES:
        raise RuntimeError(f"DRIFT_SOURCE is {source!r}, expected one of {', '.join(drift.SOURCES)}")

    # With a fixed iref the drift holds are a study of the ring alone, so the other parts do not run.
    conditions = drift.conditions(part_corner(corner, "drift"))
    tasks = search_tasks(corner)
    tasks.update(measure_tasks(corner, conditions, source) if source == "bias" else drift_tasks(conditions, source))
    done = run_tasks(tasks)

    picks = [(f"{quantity}_{label}", f"{value}") for label in TARGETS
             for quantity, value in zip(("band", "code"), point(done[f"search_{label}"]))]
    parts = [("search", picks)]
    if source == "bias":
        parts.append(("pump", kick.figures(corner, {name: done[name] for name in ("kick_4g5", "kick_3g0", "kick_top")})))
        points = [dict(done[f"storage_lock_{label}"], step=done[f"storage_step_{label}"], seeds=done[f"storage_seeds_{label}"])
                  for label in ("4g5", "3g0")]
        parts.append(("storage", storage.figures(points)))
        parts.append(("vring", vring.figures({label: vring.lock_point(part_corner(corner, f"vring_{label}", fref=TARGETS[label] / blocks.DIVIDE),
                                                                      *point(done[f"search_{label}"]))
                                              for label in ("4g5", "3g0")})))
    lines, figures = drift_part(done, conditions, "ring_" if source == "ideal" else "")
    parts.append(("drift", figures))

    for line in lines:
        print(line)
    for name, value in merge_figures(parts):
        print(f"{name} = {value}")
    if source == "bias":
        for note in vring.NOTES:
            print(f"note: {note}")
    print(f"note: {time.monotonic() - clock:.0f} s wall with {JOBS} runs at once")
    # Every thread's runs are reaped by now, so the children's total holds each of them once.
    print(f"cpu_s = {blocks.children_cpu() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"lock-point bench failed: {error}", file=sys.stderr)
        sys.exit(1)
