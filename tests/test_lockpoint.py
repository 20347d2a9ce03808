import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import blocks  # noqa: E402
import drift  # noqa: E402
import kick  # noqa: E402
import lockpoint  # noqa: E402
import storage  # noqa: E402
import vring  # noqa: E402

from lockpoint import Task  # noqa: E402


# SCHEDULE

def test_tasks_start_once_their_needs_are_done_and_get_their_results():
    order = []

    def work(name, value):
        def run(done):
            order.append(name)
            return value + sum(done.values())
        return run

    tasks = {"last": Task(("middle",), work("last", 100)), "middle": Task(("first",), work("middle", 10)),
             "first": Task((), work("first", 1))}
    assert lockpoint.run_tasks(tasks) == {"first": 1, "middle": 11, "last": 111}
    assert order == ["first", "middle", "last"]


def test_no_more_tasks_run_at_once_than_jobs():
    lock, running, most = threading.Lock(), [0], [0]

    def work(_):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1

    lockpoint.run_tasks({f"task{index}": Task((), work) for index in range(7)}, jobs=3)
    assert most[0] == 3


def test_the_earlier_ready_task_starts_first():
    order = []
    tasks = {name: Task((), lambda _, name=name: order.append(name)) for name in ("long", "short", "shorter")}
    lockpoint.run_tasks(tasks, jobs=1)
    assert order == ["long", "short", "shorter"]


def test_a_failed_task_fails_the_run():
    def fail(_):
        raise RuntimeError("deck failed")

    with pytest.raises(RuntimeError, match="deck failed"):
        lockpoint.run_tasks({"bad": Task((), fail), "after": Task(("bad",), lambda done: 1)})


def test_a_task_waiting_on_a_missing_one_fails():
    with pytest.raises(ValueError, match="wait on a task"):
        lockpoint.run_tasks({"orphan": Task(("nowhere",), lambda done: 1)})


# FIGURES

def test_a_name_printed_alike_by_several_parts_is_printed_once():
    parts = [("search", [("band_3g0", "12"), ("code_3g0", "17")]),
             ("storage", [("band_3g0", "12"), ("window_min_ui", "0.1204")]),
             ("vring", [("band_3g0", "12"), ("code_3g0", "17")])]
    assert lockpoint.merge_figures(parts) == [("band_3g0", "12"), ("code_3g0", "17"), ("window_min_ui", "0.1204")]


def test_a_name_with_different_values_takes_each_part_as_prefix():
    for first, second in (("0.5", "0.7"), ("0.7", "0.5")):
        parts = [("pump", [("vcp_v", first), ("kp_min", "0.24")]), ("storage", [("vcp_v", second)])]
        assert lockpoint.merge_figures(parts) == [("pump_vcp_v", first), ("kp_min", "0.24"), ("storage_vcp_v", second)]


def test_a_prefixed_name_that_meets_another_fails():
    parts = [("pump", [("x", "1"), ("pump_x", "3")]), ("storage", [("x", "2")])]
    with pytest.raises(ValueError, match="pump_x"):
        lockpoint.merge_figures(parts)


# WIRING

def kicks(band, code, segment_kicks, kp):
    gains = [kp * (1 + 0.02 * index) for index, _ in enumerate(segment_kicks)]
    return kick.Kicks(band, code, tuple(segment_kicks), gains, sum(gains) / len(gains), 4.5e9, 2e-9, 0.5, 0.4)


def fake_runs(monkeypatch, tmp_path, calls):
    corner = blocks.Corner("tt", 0.7, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, None)
    corner.header.write_text("* tt\n.temp 25\n.param vdd=0.7\n")
    monkeypatch.setattr(blocks, "corner_from_environment", lambda: corner)
    monkeypatch.setattr(blocks, "coarse_tuning", lambda corner: calls.append(("coarse", corner.folder)) or ({}, 1.0))
    monkeypatch.setattr(blocks, "band_search", lambda corner, target, coarse: calls.append(("fine", corner.folder)) or
                        (blocks.Pick(12, 17, 2.0, 2.9e9, 3.1e9) if target == 3.0e9 else blocks.Pick(38, 15, 2.0, 4.4e9, 4.7e9)))

    def run_kicks(corner, segments, frequency, name, load=0.0, fastest=None):
        calls.append((name, corner.folder, tuple((segment.band, segment.code) for segment in segments)))
        calls.append(("fastest", name, fastest))
        return [kicks(segment.band, segment.code, segment.kicks, 0.24 + 0.001 * segment.code) for segment in segments], \
            {"unit": 1e-6, "source": 2e-6}

    monkeypatch.setattr(kick, "run_kicks", run_kicks)
    monkeypatch.setattr(kick, "multiplier", lambda netlist, subckt, device: 1)
    monkeypatch.setattr(storage, "unit_step_at", lambda corner, pick: calls.append(("step", pick.band)) or 0.004)
    monkeypatch.setattr(storage, "lock_point", lambda corner, key, pick: calls.append(("estimate", key, pick.band, pick.code)) or
                        dict(key=key, band=pick.band, code=pick.code, fout=blocks.DIVIDE * storage.LOCK_REFERENCES[key]))
    monkeypatch.setattr(storage, "window_seeds", lambda corner, band, code, seeds, windows, feed: calls.append(("seeds", band)) or
                        (windows, {seed: windows for seed in seeds}))
    monkeypatch.setattr(storage, "lock_run", lambda point: dict(point, windows=(28e-12, 27e-12), vwin=0.41, corner=None, feed={"vicp": 0.3, "vring": 0.4},
                                                                failures=dict.fromkeys(storage.FAILURES, 0)))
    monkeypatch.setattr(vring, "run", lambda corner, pick, name: calls.append(("vring", name, corner.fref, pick.band, pick.code)) or 1.0)
    monkeypatch.setattr(vring, "lock_point", lambda corner, band, code: {"band": band, "code": code, "stretch_ps": 0.5,
                                                                         "stretch_ui": 0.002, "phase_step_ui": 0.003,
                                                                         "fit_pct": -0.002, "ring_alone_pct": 0.2})

    def hold(corner, band, code, name, iref=None, step=None):
        calls.append(("hold", name, band, code, iref))
        frequency = (3.0e9 if band == 12 else 4.5e9) * (1.05 if "125" in name else 1.0)
        return [drift.Held(frequency, 10e-6, 0.4), drift.Held(frequency * 0.9, 10e-6, 0.4),
                drift.Held(frequency * 1.1, 10e-6, 0.4)], 1.0

    monkeypatch.setattr(drift, "hold", hold)


def printed(capsys):
    return [line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line and not line.startswith("#")]


def test_every_part_measures_from_the_one_search(monkeypatch, tmp_path, capsys):
    calls = []
    fake_runs(monkeypatch, tmp_path, calls)
    lockpoint.main()
    figures = printed(capsys)
    names = [name for name, _ in figures]

    assert [call[0] for call in calls].count("coarse") == 1 and [call[0] for call in calls].count("fine") == 2
    assert ("kick_4g5", tmp_path / "pump", ((38, 15), (38, 0), (38, 32))) in calls
    assert ("kick_3g0", tmp_path / "pump", ((12, 17),)) in calls
    assert all(("fastest", name, None) in calls for name in ("kick_3g0", "kick_4g5", "kick_top"))
    assert ("estimate", "3g0", 12, 17) in calls and ("estimate", "4g5", 38, 15) in calls
    assert ("vring", "alone", 3.0e9 / 12, 12, 17) in calls
    holds = [call for call in calls if call[0] == "hold"]
    assert len(holds) == 10 and all(iref is None for *_, iref in holds)
    assert {(band, code) for _, _, band, code, _ in holds} == {(12, 17), (38, 15)}

    assert len(names) == len(set(names))
    assert names.count("cpu_s") == 1 and names[-1] == "cpu_s"
    assert dict(figures)["band_3g0"] == "12" and dict(figures)["code_4g5"] == "15"
    for name in ("kp_min", "kick_mismatch_pct", "headroom_v", "window_min_ui", "unit_step_margin", "edge_failures",
                 "stretch_ui", "fit_pct", "drift_pct", "margin_pct"):
        assert name in names
    assert dict(figures)["drift_pct"] == "5.000"


def test_a_fixed_iref_holds_the_ends_at_the_locked_current_alone(monkeypatch, tmp_path, capsys):
    calls = []
    fake_runs(monkeypatch, tmp_path, calls)
    monkeypatch.setenv("DRIFT_SOURCE", "ideal")
    lockpoint.main()
    names = [name for name, _ in printed(capsys)]
    holds = [call for call in calls if call[0] == "hold"]
    assert [call[0] for call in calls if call[0] != "hold"] == ["coarse", "fine", "fine"]
    assert sorted(iref for *_, iref in holds if iref is not None) == [10e-6] * 8
    assert "ring_drift_pct" in names and "drift_pct" not in names and "kp_min" not in names


# PART FIGURES

def storage_point(key, windows, step, failures=None, seeded=None):
    return dict(key=key, band=12, code=17, fout=blocks.DIVIDE * storage.LOCK_REFERENCES[key], windows=windows,
                vwin=0.41, step=step, failures=failures or dict.fromkeys(storage.FAILURES, 0),
                seeds=(windows, seeded or {1: windows, 2: windows}))


def test_storage_takes_the_worst_window_and_margin_in_either_order():
    wide = storage_point("4g5", (30e-12, 29e-12), 0.004)
    narrow = storage_point("3g0", (40e-12, 41e-12), 0.006, {"edge": 1, "slot": 0, "preset": 0, "rail": 2})
    for points in ([wide, narrow], [narrow, wide]):
        found = dict(storage.figures(points))
        assert found["window_min_ui"] == "0.1200" and found["window_max_ui"] == "0.1350"
        assert found["unit_step_pct"] == "0.6000"
        assert found["unit_step_margin"] == f"{40e-12 * 3.0e9 * storage.KP_TARGET / 6 / 0.006:.3f}"
        assert found["edge_failures"] == "1" and found["rail_failures"] == "2"


def test_storage_window_rows_take_a_seed_past_the_lock_run_in_either_order():
    wide = storage_point("4g5", (30e-12, 29e-12), 0.004, seeded={1: (30e-12, 29e-12), 2: (31e-12, 28e-12)})
    narrow = storage_point("3g0", (40e-12, 41e-12), 0.006, seeded={1: (40e-12, 41e-12), 2: (40e-12, 42e-12)})
    for points in ([wide, narrow], [narrow, wide]):
        found = dict(storage.figures(points))
        assert found["window_nominal_min_ui"] == "0.1200" and found["window_min_ui"] == "0.1200"
        assert found["window_nominal_max_ui"] == "0.1350" and found["window_max_ui"] == "0.1395"
        assert found["window_seed_max_ui"] == found["window_max_ui"]


def test_vring_takes_the_largest_stretch_and_the_worst_signed_fit_in_either_order():
    small = {"band": 38, "code": 15, "stretch_ps": 0.3, "stretch_ui": 0.0013, "phase_step_ui": 0.002,
             "fit_pct": 0.03, "ring_alone_pct": 0.1}
    large = {"band": 12, "code": 17, "stretch_ps": -0.7, "stretch_ui": -0.0021, "phase_step_ui": 0.001,
             "fit_pct": -0.06, "ring_alone_pct": 0.2}
    for points in ({"4g5": small, "3g0": large}, {"4g5": large, "3g0": small}):
        found = dict(vring.figures(points))
        assert found["stretch_ui"] == "0.00210" and found["stretch_ps"] == "0.7000"
        assert found["fit_pct"] == "-0.06000"
        assert found["phase_step_spur_dbc"] == "-53.98"


def held(frequency):
    return drift.Held(frequency, 10e-6, 0.4)


def test_drift_takes_the_largest_move_either_way_and_the_smallest_margin():
    locked = (held(3.0e9), held(2.85e9), held(3.2e9))
    rows = [((-40, 0.665), (held(2.91e9), held(2.8e9), held(3.1e9))),
            ((125, 0.735), (held(3.06e9), held(2.9e9), held(3.03e9)))]
    for ordered in (rows, rows[::-1]):
        lines, found, worst = drift.report("3g0", 12, 17, ((25, 0.7), locked), ordered, "")
        assert worst[0] == pytest.approx(-3.0) and worst[2] == pytest.approx(1.0)
        assert dict(found)["drift_3g0_pct"] == "-3.000" and dict(found)["span_3g0_pct"] == "5.000"
        assert len(lines) == 3
    for worsts in ([(-3.0, 5.0, 2.0), (4.0, 4.0, -1.0)], [(4.0, 4.0, -1.0), (-3.0, 5.0, 2.0)]):
        assert drift.figures(worsts, "") == [("drift_pct", "4.000"), ("span_pct", "5.000"), ("margin_pct", "-1.000")]


def test_drift_holds_the_lock_condition_once_where_it_is_an_end(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* ff\n.temp -40\n.param vdd=0.735\n")
    corner = blocks.Corner("ff", 0.735, path, tmp_path / "cells.spice", tmp_path, None)
    found = drift.conditions(corner)
    assert [condition for condition, _ in found] == [(-40, 0.735), (-40, 0.665), (125, 0.665), (125, 0.735)]
    assert found[0][1] is corner and found[1][1].vdd == 0.665
    assert drift.hold_name("3g0", (-40, 0.735), (-40, 0.735)) == "drift_3g0_lock"
    assert drift.hold_name("3g0", (125, 0.665), (-40, 0.735)) == "drift_3g0_125_0.665"


def test_pump_takes_the_smallest_and_largest_kp_in_either_order(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring_unit a\nNsrc a b c c pmos_lvt nfin=1 m=4\n.ends\n"
                       ".subckt chargepump a\nNsrc a b c c pmos_lvt nfin=16 m=27\n.ends\n")
    corner = blocks.Corner("tt", 0.7, tmp_path / "header.spice", netlist, tmp_path, None)
    top = kicks(63, 32, kick.KICKS_UI, 0.25)
    for low, high in ((0.21, 0.28), (0.28, 0.21)):
        done = {"kick_4g5": ([kicks(38, 15, kick.KICKS_UI, 0.24), kicks(38, 0, kick.SWING_KICKS_UI, low),
                              kicks(38, 32, kick.SWING_KICKS_UI, high)], {"unit": 1e-6, "source": 2e-6}),
                "kick_3g0": ([kicks(12, 17, kick.KICKS_UI, 0.25)], {}), "kick_top": ([top], {})}
        found = dict(kick.figures(corner, done))
        assert found["kp_min"] == "0.2121" and found["kp_max"] == "0.2828"
        assert found["kp_b38_c0"] == f"{low * 1.01:.4f}"
        assert found["iunit_icp_pct"] == f"{4 / (2 * 27) * 100:.3f}"
