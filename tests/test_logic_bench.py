import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "verif"))

import logic  # noqa: E402
from pll import BehaviouralPll, TuningTable  # noqa: E402

TABLE = ROOT / "tests" / "cases" / "tuning_synthetic.csv"


# TUNING TABLE

def test_table_values():
    table = TuningTable(TABLE)
    assert table.frequency(0, 0) == pytest.approx(2.86335e9)
    assert table.frequency(63, 32) == pytest.approx(4.71585e9)
    assert table.frequency(0, 16) == pytest.approx(3.03e9)
    assert table.frequency(63, 16) == pytest.approx(4.47e9)
    assert table.frequency(10, 20) > table.frequency(10, 19) > table.frequency(9, 19)
    # one code is 0.344% of the band centre, 0.0413 UI a cycle at 12 times the reference
    assert table.step_ui(0, 252.5e6) == pytest.approx(12 * 0.11 / 32 * 3.03e9 / (12 * 252.5e6), rel=1e-6)


def test_table_rejects_bad_input(tmp_path):
    lines = TABLE.read_text().splitlines()
    with pytest.raises(FileNotFoundError):
        TuningTable(tmp_path / "missing.csv")
    cases = {
        "columns": ["band,f_low,f_high"] + lines[1:],
        "short": lines[:-1],
        "falling": lines[:5] + ["4,3000000000,2900000000"] + lines[6:],
        "text": lines[:5] + ["4,fast,3200000000"] + lines[6:],
    }
    for name, rows in cases.items():
        path = tmp_path / f"{name}.csv"
        path.write_text("\n".join(rows) + "\n")
        with pytest.raises(ValueError):
            TuningTable(path)
    with pytest.raises(ValueError):
        TuningTable(TABLE).frequency(64, 0)


# DIV4 EDGES

def test_div4_edges_in_a_cycle():
    # 12 output UI in a 4000000 fs cycle from phase 1: div4 edges at phase 2, 4, 6, ... 12.
    events = BehaviouralPll.div4_times(1.0, 12.0, 4_000_000)
    assert [level for _, level in events] == [0, 1, 0, 1, 0, 1]
    assert [offset for offset, _ in events] == [round(k * 4_000_000 / 12) for k in (1, 3, 5, 7, 9, 11)]
    assert sum(level for _, level in BehaviouralPll.div4_times(0.0, 24.0, 4_000_000)) == 6
    with pytest.raises(ValueError):
        BehaviouralPll.div4_times(0.0, -1.0, 4_000_000)


def test_open_loop_count_follows_the_band():
    table = TuningTable(TABLE)
    pll = BehaviouralPll(table, 4_000_000)
    rises = 0
    for _ in range(32):
        start, advance = pll.cycle(40, False)
        rises += sum(level for _, level in BehaviouralPll.div4_times(start, advance, pll.period_fs))
    assert rises == int(table.frequency(40, 16) / 4 * 32 * 4e-9)


def test_divider_in_reset_gives_no_div4_edge():
    table = TuningTable(TABLE)
    pll = BehaviouralPll(table, 4_000_000)
    for _ in range(3):
        start, advance = pll.cycle(40, False, divider_reset=True)
        assert start is None and advance == pytest.approx(table.frequency(40, 16) * 4e-9)
    assert pll.start_error() == 0.0

    # The divider counts from the edge where its reset falls, not from the ring's start: 15.78 UI a
    # cycle, so after two cycles the next feedback edge is 36 - 31.55 UI late.
    assert pll.cycle(40, False)[0] == 0.0
    start, advance = pll.cycle(40, False)
    assert start == pytest.approx(advance) and advance == pytest.approx(15.777, abs=1e-3)
    assert pll.start_error() == pytest.approx(36 - 2 * advance)


# RESULTS

def write_records(path, records):
    path.write_text("".join(json.dumps(record) + "\n" for record in records))


def record(case, oks, unknown=()):
    return {"case": case, "checks": [{"check": f"c{i}", "ok": ok, "detail": "x = 1"} for i, ok in enumerate(oks)],
            "unknown": list(unknown), "cycles": 10}


def test_summary_counts_missed_checks_and_unknowns(tmp_path):
    path = tmp_path / "results.jsonl"
    write_records(path, [record("a", [True, True]), record("b", [False, True, False], ["band"]),
                         record("c", [True], ["band", "lock"])])
    failures, unknowns, lines = logic.summarize(logic.read_records(path), ["a", "b", "c"], [])
    assert failures == 2
    assert unknowns == 2
    assert lines[0].startswith("case pass: a")
    assert all(" = " not in line for line in lines)


def test_summary_counts_a_crashed_test(tmp_path):
    path = tmp_path / "results.jsonl"
    write_records(path, [record("a", [True]), record("b", [True])])
    failures, _, _ = logic.summarize(logic.read_records(path), ["a", "b"], ["b"])
    assert failures == 1
    write_records(path, [record("a", [True]), record("b", [])])
    failures, _, _ = logic.summarize(logic.read_records(path), ["a", "b"], [])
    assert failures == 1


def test_summary_rejects_missing_or_garbled_results(tmp_path):
    path = tmp_path / "results.jsonl"
    write_records(path, [record("a", [True])])
    with pytest.raises(ValueError):
        logic.summarize(logic.read_records(path), ["a", "b"], [])
    with pytest.raises(ValueError):
        logic.summarize([], [], [])
    path.write_text('{"case": "a", "checks": [\n')
    with pytest.raises(ValueError):
        logic.read_records(path)
    path.write_text('{"name": "a"}\n')
    with pytest.raises(ValueError):
        logic.read_records(path)
    with pytest.raises(FileNotFoundError):
        logic.read_records(tmp_path / "missing.jsonl")


def test_junit_reading(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite><testcase name="a"/><testcase name="b"><failure message="x"/>'
                    '</testcase><testcase name="c"><error/></testcase></testsuite></testsuites>')
    assert logic.read_junit(path) == (["a", "b", "c"], ["b", "c"])
    path.write_text("<testsuites><testsuite>")
    with pytest.raises(Exception):
        logic.read_junit(path)


# SYNTHESIS

def test_synthesis_cells_counts_latches():
    # The sample is yosys statistics of prism_ctrl with two latch cells written in.
    text = (ROOT / "tests" / "cases" / "yosys_stat.txt").read_text()
    assert logic.synthesis_cells(text) == (103, 2)
    clean = "\n".join(line for line in text.splitlines() if "DLATCH" not in line)
    assert logic.synthesis_cells(clean) == (103, 0)


def test_synthesis_cells_rejects_garbled_statistics():
    text = (ROOT / "tests" / "cases" / "yosys_stat.txt").read_text()
    with pytest.raises(ValueError):
        logic.synthesis_cells(text.replace("=== prism_ctrl ===", "=== other ==="))
    with pytest.raises(ValueError):
        logic.synthesis_cells("=== prism_ctrl ===\n  632 cells\n")


# OWN VERDICT

def test_own_verdict_fails_on_a_missed_check_or_an_unknown():
    assert logic.own_verdict(0, 0) == 0
    assert logic.own_verdict(3, 0) == 1
    assert logic.own_verdict(0, 2) == 1


