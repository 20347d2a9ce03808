import os
import re
import sys
import time
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import blocks  # noqa: E402
import loop  # noqa: E402
import tuning  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# RUNNING NGSPICE

def rc_deck(body):
    return "\n".join(["* rc", "v1 a 0 pulse(0 0.7 0 10p 10p 100p 200p)", "r1 a b 1k", "c1 b 0 20f", body, ".end", ""])


def test_run_spice_passes_a_finished_run(tmp_path):
    output, cpu = blocks.run_spice(rc_deck(f".control\ntran 1p 1n\necho {blocks.DONE}\n.endc"), tmp_path, "good")
    assert blocks.DONE in output and cpu >= 0


def test_run_spice_counts_its_own_cpu_alone(tmp_path):
    # A busy process that another thread reaps while ngspice idles must not count as ngspice's time.
    import subprocess
    import threading
    busy = subprocess.Popen([sys.executable, "-c", "import time\nend = time.process_time() + 0.5\nwhile time.process_time() < end: pass"])
    reaper = threading.Thread(target=busy.wait)
    reaper.start()
    output, cpu = blocks.run_spice(f"* idle\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nshell sleep 4\necho {blocks.DONE}\n.endc\n.end\n",
                                   tmp_path, "idle")
    reaper.join()
    assert busy.returncode == 0 and cpu < 0.25


def test_run_spice_has_no_wall_clock_limit():
    import inspect
    assert "minutes" not in inspect.signature(blocks.run_spice).parameters
    assert list(inspect.signature(blocks._ngspice).parameters) == ["path"]


def test_run_spice_fails_without_the_end_marker(tmp_path):
    with pytest.raises(RuntimeError, match="did not finish"):
        blocks.run_spice(rc_deck(".control\ntran 1p 1n\n.endc"), tmp_path, "unmarked")


def test_run_spice_fails_on_an_error_line(tmp_path):
    deck = rc_deck(f".control\ntran 1p 1n\nmeas tran x when v(nowhere)=0.3 rise=1\necho {blocks.DONE}\n.endc")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        blocks.run_spice(deck, tmp_path, "broken")



# RUN FOLDERS

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def bench_sources():
    return {path.name: path.read_text() for path in sorted(BENCHES.iterdir()) if path.suffix in (".py", ".sp")}


def test_no_bench_keeps_or_reads_a_store_of_decks():
    for name, text in bench_sources().items():
        assert not re.search(r"\.decks\b|['\"]decks['\"]|deck_store|deck_key|written_files|flock", text), name


def test_benches_build_no_path_above_or_beside_their_run_folder():
    # The project's sources are found from the bench's own file, a deck's log beside the deck; every other
    # file of a run lies in corner.folder ($SIGNOFF_DIR) or in a subfolder made from it.
    for name, text in bench_sources().items():
        for line in text.splitlines():
            if re.search(r"\.parents?\b|\.\.[/\\'\"]|\bspec\b", line) and not line.lstrip().startswith(("#", "*")):
                assert "Path(__file__)" in line or re.search(r"\bpath\.parent\b", line), (name, line)
            for built in re.findall(r"\bfolder\s*=\s*([^,)\n]+)", line):
                assert built.startswith(("corner.folder", "folder")), (name, line)


def test_run_spice_keeps_nothing_outside_its_folder(tmp_path):
    folder = tmp_path / "spec" / "bench" / "tt"
    folder.mkdir(parents=True)
    blocks.run_spice(rc_deck(f".control\ntran 1p 1n\nwrdata rc.txt v(b)\necho {blocks.DONE}\n.endc"), folder, "rc")
    assert sorted(path.name for path in folder.iterdir()) == ["rc.log", "rc.sp", "rc.txt"]
    assert sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*") if path.is_file()) == \
        ["spec/bench/tt/rc.log", "spec/bench/tt/rc.sp", "spec/bench/tt/rc.txt"]


def test_subcircuit_lines_join_continuations_and_end_at_ends():
    text = ".subckt inv a y\nm1 y a 0 0 nmos\n+ l=20n\n.ENDS inv\n.subckt open a\nr1 a 0 1\n"
    assert blocks.subckt_lines(text, "INV") == [".subckt inv a y", "m1 y a 0 0 nmos l=20n", ".ENDS inv"]
    with pytest.raises(RuntimeError, match="no .ends"):
        blocks.subckt_lines(text, "open")
    with pytest.raises(RuntimeError, match="no subcircuit"):
        blocks.subckt_lines(text, "buffer")


# TUNING

def tuning_file(path, rows):
    lines = [f" time v(lane0) v(vring) i(vdd) {blocks.FEED_PROBE} "] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def square_rows(frequencies, vdd=0.7, step=0.5e-12):
    """A square wave that runs at frequencies[k] through tuning slot k (the lead runs at slot 0), vring 0.4 V, 1 mA drawn."""
    rows, phase, time = [], 0.0, 0.0
    stop = blocks.TUNING_LEAD + len(frequencies) * blocks.TUNING_SLOT
    while time <= stop:
        slot = min(max(int((time - blocks.TUNING_LEAD) / blocks.TUNING_SLOT), 0), len(frequencies) - 1)
        rows.append((time, vdd if (phase % 1.0) < 0.5 else 0.0, 0.4, -1e-3, -0.3e-6))
        phase += frequencies[slot] * step
        time += step
    return rows


def test_parse_tuning_reads_each_slot(tmp_path):
    # The jump of 20 bands takes a warm-up slot, here at a wrong frequency that must not be read.
    points = [(0, 0), (20, 32)]
    slots = blocks.tuning_schedule(points)
    assert [measured for _, measured in slots] == [True] + [False] * blocks.TUNING_WARM_UP + [True]
    tuning_file(tmp_path / "t.txt", square_rows([3.0e9] + [5.0e9] * blocks.TUNING_WARM_UP + [3.3e9]))
    found = blocks.parse_tuning(tmp_path, "t", points, 0.7)
    assert found[0, 0].frequency == pytest.approx(3.0e9, rel=2e-3)
    assert found[20, 32].frequency == pytest.approx(3.3e9, rel=2e-3)
    assert found[0, 0].power == pytest.approx(0.7e-3, rel=1e-6)
    assert found[0, 0].vring == pytest.approx(0.4)
    assert found[0, 0].feed_fin_current == pytest.approx(0.3e-6)


def test_feed_fins_and_ring_current():
    netlist = "\n".join(["Nsrc vring gate vdd vdd pmos_lvt l=160n nfin=1 m=4 $ unit",
                         "Nmaster vicp vicp vdd vdd pmos_lvt l=160n nfin=1 m=450",
                         "Nfeed vring vicp vdd vdd pmos_lvt l=160n nfin=2 m=300 $ feed"])
    assert blocks.feed_fins(netlist) == (600, 4)
    point = blocks.Tuning(3e9, 0.4, 1e-3, 0.5e-6)
    assert blocks.ring_current(point, 0, (600, 4)) == pytest.approx(300e-6)
    assert blocks.ring_current(point, 32, (600, 4)) == pytest.approx(364e-6)
    with pytest.raises(RuntimeError, match="no Nfeed"):
        blocks.feed_fins("Nsrc a b c d pmos_lvt nfin=1 m=4")


def test_tuning_schedule_steps_without_warm_up():
    points = [(band, 0) for band in range(4)] + [(3, 1)]
    assert blocks.tuning_schedule(points) == [(point, True) for point in points]


def test_tuning_schedule_warms_up_before_a_band_jump_only():
    points = [(0, 16), (16, 16), (16, 0), (16, 32), (17, 0)]
    slots = blocks.tuning_schedule(points)
    assert [point for point, measured in slots if not measured] == [(16, 16)] * blocks.TUNING_WARM_UP
    assert [point for point, measured in slots if measured] == points


def test_band_code_path_takes_one_jump_of_the_code_alone():
    path = blocks.band_code_path([3, 4, 5, 6, 7])
    assert path == [(3, 0), (4, 0), (5, 0), (6, 0), (7, 0), (7, 32), (6, 32), (5, 32), (4, 32), (3, 32)]
    assert blocks.tuning_schedule(path) == [(point, True) for point in path]


def test_cycle_step_is_a_fiftieth_floored_to_10_fs():
    assert blocks.cycle_step(4.5e9) == pytest.approx(4.44e-12, abs=1e-18)
    assert blocks.cycle_step(3.0e9) == pytest.approx(6.66e-12, abs=1e-18)
    assert blocks.cycle_step(3.0e9, 2.5e-12) == pytest.approx(2.5e-12, abs=1e-18)
    assert blocks.steps_per_cycle(4.5e9, blocks.cycle_step(4.5e9)) >= blocks.STEPS_PER_CYCLE
    with pytest.raises(ValueError):
        blocks.cycle_step(0.0)


def test_pick_reads_the_code_linearly_between_its_ends():
    pick = blocks.Pick(38, 15, 0.0, 4.0e9, 4.5e9)
    assert pick.frequency_at(0) == pytest.approx(4.0e9)
    assert pick.frequency_at(16) == pytest.approx(4.25e9)
    assert pick.frequency_at(32) == pytest.approx(4.5e9)


def test_tuning_sweep_measures_both_code_ends_once():
    points = tuning.sweep()
    assert sorted(points) == sorted((band, code) for band in range(blocks.BANDS) for code in (0, blocks.CODES))
    assert len(blocks.tuning_schedule(points)) == len(points) + blocks.TUNING_WARM_UP


def test_parse_tuning_fails_on_a_short_run(tmp_path):
    rows = square_rows([3.0e9] + [3.3e9] * (blocks.TUNING_WARM_UP + 1))
    tuning_file(tmp_path / "t.txt", rows[: len(rows) // 2])
    with pytest.raises(RuntimeError, match="stopped"):
        blocks.parse_tuning(tmp_path, "t", [(0, 0), (20, 32)], 0.7)


def test_parse_tuning_fails_on_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        blocks.parse_tuning(tmp_path, "absent", [(0, 0)], 0.7)


def test_pwl_holds_each_value_for_its_slot():
    text = blocks.pwl(["a", "b", "c"], slot=1e-9, edge=10e-12)
    assert text == "pwl(0 {a} 1e-09 {a} 1.01e-09 {b} 2e-09 {b} 2.01e-09 {c})"
    text = blocks.pwl(["a", "b"], slot=1e-9, edge=10e-12, lead=2e-9)
    assert text == "pwl(0 {a} 3e-09 {a} 3.01e-09 {b})"


def test_stepped_sources_follow_band_bits_and_code():
    lines = blocks.stepped_sources([(5, 3), (32, 0)])
    assert lines[0].startswith("vb0 b0 0 pwl(0 {vdd*1}") and lines[0].endswith("{vdd*0})")
    assert lines[5].startswith("vb5 b5 0 pwl(0 {vdd*0}") and lines[5].endswith("{vdd*1})")
    cell2, cell3 = lines[6 + 2], lines[6 + 3]
    assert cell2.startswith("vs2 s2 0 pwl(0 {vdd*1}") and cell3.startswith("vs3 s3 0 pwl(0 {vdd*0}")


def test_transistor_count_expands_subcircuits():
    netlist = "\n".join([".subckt inv a y vdd vss", "Np y a vdd vdd pmos_lvt l=20n nfin=2 m=4",
                         "Nn y a vss vss nmos_lvt l=20n nfin=2", ".ends inv",
                         ".subckt pair a y vdd vss", "x1 a m vdd vss inv", "x2 m y vdd vss inv", ".ends pair"])
    assert blocks.transistor_count(netlist, "xtop in out vdd 0 pair\nxone in o2 vdd 0 inv") == 6


def test_transistor_count_fails_on_an_unknown_subcircuit():
    with pytest.raises(RuntimeError, match="no subcircuit"):
        blocks.transistor_count("", "xtop in out vdd 0 missing")


def test_corner_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(RuntimeError, match="SIGNOFF_HEADER"):
        blocks.corner_from_environment()


# LOOP

def test_storage_state_sets_the_code():
    lines = loop.storage_state(2)
    assert len(lines) == blocks.CODES
    assert "v(xdut.s1)={vdd}" in lines[1] and "v(xdut.xstore.x1.sb)={0}" in lines[1]
    assert "v(xdut.s2)={0}" in lines[2] and "v(xdut.xstore.x2.sb)={vdd}" in lines[2]


# NGSPICE AS A LIBRARY

def test_run_session_counts_the_cpu_of_a_forked_look_ahead(tmp_path):
    (tmp_path / "rc.cir").write_text(rc_deck(""))

    def script(spice):
        spice.command("source rc.cir")
        spice.command("stop when v(b) > 0.3")
        spice.command("tran 1p 20n")
        ahead = os.fork()
        if ahead == 0:
            end = time.process_time() + 1.0
            while time.process_time() < end:
                pass
            os._exit(0)
        os.waitpid(ahead, 0)
        spice.command("delete all")
        spice.command("resume")
        spice.command(f"echo {blocks.DONE}")

    output, returncode, cpu, _ = blocks.run_session(tmp_path, "rc", script)
    assert returncode == 0 and blocks.DONE in output and cpu >= 1.0
    assert (tmp_path / "rc.log").read_text() == output
    blocks.check_run("rc", output, returncode)


def test_run_session_fails_on_an_error_in_the_script(tmp_path):
    def script(spice):
        raise RuntimeError("no divider edge")

    output, returncode, _, _ = blocks.run_session(tmp_path, "broken", script)
    assert returncode == 1 and "error: no divider edge" in output
    with pytest.raises(RuntimeError, match="ngspice failed"):
        blocks.check_run("broken", output, returncode)


def pwl_step_times(tmp_path, name, alter):
    """Time points of an RC run whose source gets a new fall at 1.5 ns while the run is paused near 0.5 ns."""
    (tmp_path / f"{name}.cir").write_text("\n".join(["* rc", "v1 a 0 pwl(0 0 0.2n 0 0.22n 0.7 0.9n 0.7)", "r1 a b 1k", "c1 b 0 20f",
                                                     ".end", ""]))

    def script(spice):
        spice.command(f"source {name}.cir")
        spice.command("stop when v(b) > 0.6")
        spice.command("tran 5p 3n 0 5p")
        spice.command("delete all")
        if alter:
            spice.command("alter @v1[pwl] = [ 0 0 0.2n 0 0.22n 0.7 1.5n 0.7 1.52n 0 ]")
        spice.command("resume")
        spice.command(f"wrdata {name}.txt v(a)")
        spice.command(f"echo {blocks.DONE}")

    output, returncode, _, _ = blocks.run_session(tmp_path, name, script)
    blocks.check_run(name, output, returncode)
    return numpy.loadtxt(tmp_path / f"{name}.txt")[:, 0]


def test_altered_pwl_gets_its_breakpoints_after_a_pending_one(tmp_path):
    # The pause comes before the source's pending 0.9 ns point, so the new corners are time points.
    times = pwl_step_times(tmp_path, "altered", True)
    for corner in (1.5e-9, 1.52e-9):
        assert numpy.min(numpy.abs(times - corner)) < 1e-18


def test_a_pause_on_a_node_leaves_the_run_unchanged(tmp_path):
    paused = pwl_step_times(tmp_path, "paused", False)
    deck = "\n".join(["* rc", "v1 a 0 pwl(0 0 0.2n 0 0.22n 0.7 0.9n 0.7)", "r1 a b 1k", "c1 b 0 20f", ".control", "tran 5p 3n 0 5p",
                      "set wr_singlescale", "wrdata whole.txt v(a)", f"echo {blocks.DONE}", ".endc", ".end", ""])
    blocks.run_spice(deck, tmp_path, "whole")
    assert numpy.array_equal(paused, numpy.loadtxt(tmp_path / "whole.txt")[:, 0])


def test_session_alter_takes_a_list_longer_than_a_command_line(tmp_path):
    (tmp_path / "rc.cir").write_text(rc_deck(""))
    values = [f"{index * 1e-11:.6g}" if index % 2 == 0 else f"{(index // 2) % 2}" for index in range(400)]

    def script(spice):
        spice.command("source rc.cir")
        spice.alter("@v1[pwl]", values)
        spice.command("let count = length(@v1[pwl])")
        spice.command("echo COUNT $&count")
        spice.command("let time_398 = @v1[pwl][398]")
        spice.command("echo LAST $&time_398")

    output, returncode, _, _ = blocks.run_session(tmp_path, "long", script)
    assert returncode == 0
    assert "COUNT 400" in output.splitlines()
    assert float(next(line for line in output.splitlines() if line.startswith("LAST")).split()[1]) == pytest.approx(3.98e-9)
