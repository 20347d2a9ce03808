import math
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import loop  # noqa: E402
import settle  # noqa: E402

CASES = ROOT / "tests" / "cases"


# COUNTS BETWEEN FEEDBACK EDGES

def test_count_error_is_zero_for_twelve_edges_a_cycle():
    clock = numpy.arange(1, 200) * 0.25e-9
    feedback = clock[11::12] + 20e-12
    worst, counts = settle.count_error(clock, feedback)
    assert worst == 0 and set(counts) == {12}


def test_count_error_sees_a_divide_by_eleven():
    clock = numpy.arange(1, 200) * 0.25e-9
    worst, counts = settle.count_error(clock, clock[10::11] + 20e-12)
    assert worst == 1 and set(counts) == {11}


def test_count_error_takes_the_worst_of_unequal_counts_in_either_order():
    clock = numpy.arange(1, 100) * 0.25e-9
    for picks in ([11, 23, 36], [11, 24, 36]):
        worst, _ = settle.count_error(clock, clock[picks] + 20e-12)
        assert worst == 1


def test_count_error_needs_two_feedback_edges():
    with pytest.raises(ValueError):
        settle.count_error(numpy.arange(10) * 1e-9, [1e-9])


# CORRECTION

def test_correction_share_of_a_decaying_error():
    errors = 0.5 * 0.75 ** numpy.arange(10)
    assert settle.correction_share(errors) == pytest.approx(1 - 0.75 ** 9)


def test_correction_share_is_negative_when_the_error_grows():
    errors = 0.5 * 1.05 ** numpy.arange(10)
    assert settle.correction_share(errors) == pytest.approx(1 - 1.05 ** 9)
    assert settle.correction_share(errors) < 0


def test_correction_share_fails_on_a_short_run():
    with pytest.raises(ValueError):
        settle.correction_share([0.5, 0.4])


def test_trajectory_error_is_a_share_of_the_step():
    assert loop.trajectory_error_pct([0.5, 0.3, 0.2], [0.5, 0.35, 0.1], 0.5) == pytest.approx(20)
    with pytest.raises(ValueError):
        loop.trajectory_error_pct([0.5, 0.3], [0.5], 0.5)


# POWER OVER THE TRANSISTOR CYCLES

def test_cycle_power_is_the_mean_over_whole_cycles_from_the_first_edge():
    fref = 375e6
    time = numpy.linspace(0, 40e-9, 40001)
    reference = 2e-9 + numpy.arange(11) / fref
    # 3 mA drawn over the ten cycles, 30 mA before and after them; ngspice gives a drawn current negative
    current = numpy.where((time >= reference[0]) & (time <= reference[0] + 10 / fref), -3e-3, -30e-3)
    power = settle.cycle_power_mw({"time": time, "i(vdd)": current}, reference, fref, 0.7)
    assert power == pytest.approx(2.1, rel=2e-3)


def test_cycle_power_fails_on_a_short_or_missing_run():
    time = numpy.linspace(0, 20e-9, 2001)
    waves = {"time": time, "i(vdd)": numpy.full_like(time, -3e-3)}
    with pytest.raises(ValueError, match="outside"):
        settle.cycle_power_mw(waves, [2e-9], 375e6, 0.7)
    with pytest.raises(ValueError):
        settle.cycle_power_mw(waves, [], 375e6, 0.7)
    with pytest.raises(KeyError):
        settle.cycle_power_mw({"time": time}, [1e-9], 1e9, 0.7)


# MODEL AGAINST A RUN

def decaying_model():
    return loop.loop_model.LoopParameters(fref=250e6, kp=0.25, rc_s=0.0, step_ui=0.04, window_ui=1.0, lock_code=16)


def test_model_error_of_a_run_that_follows_the_model_is_zero():
    measured = 0.5 * 0.75 ** numpy.arange(48)
    percent, modelled = settle.model_error(decaying_model(), measured, 14, 0, lambda code: 0.0)
    assert percent == pytest.approx(0, abs=1e-9) and modelled == pytest.approx(measured)


def test_model_error_is_the_largest_difference_over_the_first_error():
    measured = 0.5 * 0.75 ** numpy.arange(6)
    measured[3] += 0.05
    measured[5] -= 0.02
    percent, _ = settle.model_error(decaying_model(), measured, 14, 0, lambda code: 0.0)
    assert percent == pytest.approx(10)
    lagging = -measured
    lagging[5] -= 0.1
    percent, _ = settle.model_error(decaying_model(), lagging, 14, 0, lambda code: 0.0)
    assert percent == pytest.approx(16)


def test_model_error_fails_on_garbled_or_missing_runs():
    for measured in ([], [0.5], [0.5, float("nan"), 0.1], [0.0, 0.1, 0.1]):
        with pytest.raises(ValueError):
            settle.model_error(decaying_model(), measured, 14, 0, lambda code: 0.0)


# BEHAVIOURAL OSCILLATOR

def evaluate(expression, volts):
    """Evaluate a B-source expression of v(vring) in Python."""
    text = expression.replace("v(vring)", repr(float(volts)))
    return eval(text, {"min": min, "max": max})


def test_curve_passes_the_points_and_goes_on_straight():
    volts = numpy.array([0.40, 0.42, 0.44, 0.46])
    values = 3e9 + 5e10 * (volts - 0.4) + 2e11 * (volts - 0.4) ** 2
    expression = settle.curve(volts, values, "vring")
    for volt, value in zip(volts, values):
        assert evaluate(expression, volt) == pytest.approx(value, rel=1e-9)
    slope = 5e10 + 4e11 * 0.06
    assert evaluate(expression, 0.50) == pytest.approx(values[-1] + slope * 0.04, rel=1e-9)


def test_oscillator_step_and_frequency():
    codes = numpy.array([12.0, 14, 16, 18, 20])
    oscillator = loop.Oscillator(numpy.linspace(0.45, 0.47, 5), 4.4e9 + 1.6e7 * codes, numpy.full(5, 6e-4), codes)
    assert oscillator.frequency_at(16) == pytest.approx(4.4e9 + 1.6e7 * 16)
    assert oscillator.step_hz(16) == pytest.approx(1.6e7)
    assert oscillator.lock_code(4.4e9 + 1.6e7 * 17.4) == 17
    assert oscillator.lock_code(1e9) == 0


def fit_file(path, codes, frequencies, volts, currents, step=2e-12):
    rows, phase, time = [], 0.0, 0.0
    stop = len(codes) * blocks.SLOT
    while time <= stop:
        slot = min(int(time / blocks.SLOT), len(codes) - 1)
        rows.append((time, 0.7 if phase % 1.0 < 0.5 else 0.0, volts[slot], currents[slot]))
        phase += frequencies[slot] * step
        time += step
    lines = [" time v(lane0) v(vring) i(vprobe) "] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_parse_fit_reads_each_code(tmp_path):
    fit_file(tmp_path / "fit.txt", [14, 16], [4.4e9, 4.45e9], [0.45, 0.46], [6.0e-4, 6.2e-4])
    oscillator = loop.parse_fit(tmp_path / "fit.txt", [14, 16], 0.7)
    assert oscillator.frequency == pytest.approx([4.4e9, 4.45e9], rel=2e-3)
    assert oscillator.volts == pytest.approx([0.45, 0.46])
    assert oscillator.current == pytest.approx([6.0e-4, 6.2e-4])


def test_parse_fit_fails_on_a_short_run(tmp_path):
    fit_file(tmp_path / "fit.txt", [14], [4.4e9], [0.45], [6.0e-4])
    with pytest.raises(RuntimeError, match="stopped"):
        loop.parse_fit(tmp_path / "fit.txt", [14, 16], 0.7)


def test_parse_fit_fails_on_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        loop.parse_fit(tmp_path / "absent.txt", [14], 0.7)


def test_fit_codes_stay_in_the_bank():
    assert loop.fit_codes(16) == [4, 10, 16, 22, 28]
    assert loop.fit_codes(31) == [19, 25, 31, 32]
    assert loop.fit_codes(1) == [0, 1, 7, 13]


def test_divider_model_edges_fall_on_whole_turns():
    codes = numpy.array([14.0, 16, 18])
    oscillator = loop.Oscillator(numpy.array([0.45, 0.46, 0.47]), numpy.array([4.4e9, 4.5e9, 4.6e9]),
                                   numpy.full(3, 6e-4), codes)
    lines = settle.behavioural_lines(oscillator, 375e6, 3.5e-9, 0.7)
    source = next(line for line in lines if line.startswith("Bfbb"))
    expression = source.split("V=", 1)[1]

    def fbb(at, phase=0.0):
        text = expression.replace("time", repr(at)).replace("v(phase)", repr(phase))
        condition, rest = text.split(" ? ")
        high, low = rest.split(" : ")
        return eval(high, {"tanh": math.tanh, "sin": math.sin}) if eval(condition) else eval(low)

    assert fbb(3.5e-9 - 20e-12) > 0.65 and fbb(3.5e-9 + 20e-12) < 0.05
    assert fbb(3.5e-9 + 0.25 / 375e6) < 0.05 and fbb(3.5e-9 + 0.75 / 375e6) > 0.65
    assert fbb(2.5e-9) == pytest.approx(0.7)
    # A phase ahead by one output UI moves the edge one output period earlier.
    assert fbb(3.5e-9 - 1 / 4.5e9 + 20e-12, phase=1.0) < 0.05


# DECKS

def test_top_lines_open_the_ring_and_drop_the_blocks(monkeypatch, tmp_path):
    top = tmp_path / "top.sp"
    top.write_text("\n".join([".subckt prism_lanes ref vdd vss", "xring a vring vdd vss ring", "xpfd ref vring up vdd vss pfd",
                              "Cw_up up vss {0.15f*cscale}", "Cw_vring vring vss {0.15f*cscale}", ".ends prism_lanes"]))
    netlist = "\n".join([".subckt ring a vring vdd vss", "xfeed a vring vdd vss ring_feed", "xcore vring vdd vss ring_core",
                         "Rwin vring vwin {100*rscale} $ replica", ".ends ring"])
    monkeypatch.setattr(blocks, "TOP", top)
    lines = blocks.top_lines(netlist, {"pfd", "ring_core"})
    assert lines == ["xfeed_xring a vring vdd 0 ring_feed", "Rwin_xring vring vwin {100*rscale}",
                     "Cw_vring vring 0 {0.15f*cscale}"]


def test_the_ip_has_an_fb_pin_and_no_lane_load():
    text = blocks.TOP.read_text()
    ports = blocks.ports(text, "prism_lanes")
    assert ports[ports.index("div4") + 1] == "fb"
    lanes = {f"lane{lane}" for lane in range(blocks.LANES)}
    assert lanes < set(ports)
    body = blocks.subckt_lines(text, "prism_lanes")[1:-1]
    assert not any(line[:1] in "cC" and lanes & set(line.split()[1:3]) for line in body)


def test_top_lines_load_the_lanes_after_their_buffers():
    ring = (ROOT / "circuits" / "ring.sp").read_text()
    lines = blocks.top_lines(ring, set())
    last = next(index for index, line in enumerate(lines) if line.startswith("xlane7 "))
    assert lines[last + 1:last + 1 + blocks.LANES] == blocks.lane_loads()
    assert blocks.lane_loads()[3] == "Clane3 lane3 0 {20f*cscale}"
    assert sum(line.startswith("Clane") for line in lines) == blocks.LANES
    assert not any(line.startswith("Clane") for line in blocks.top_lines(ring, {"phase_buffer"}))


def test_loop_netlist_loads_the_lanes_of_the_instance_and_reads_fb_at_its_pin(tmp_path):
    corner = blocks.Corner("tt", 0.7, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 375e6)
    lines, prefix = loop.loop_netlist(corner, 30, 14, 375e6, [(loop.CALIBRATE, 1e-9)])
    nets = next(line for line in lines if line.startswith("xdut ")).split()[1:-1]
    assert prefix == "xdut." and nets[nets.index("div4") + 1] == "fb"
    assert [line for line in lines if line.startswith("Clane")] == blocks.lane_loads()
    output = " ".join(loop.loop_output(corner, "loop", ["v(@clk)"], prefix))
    assert "v(fb)" in output and "xdut.fb" not in output and "v(xdut.clk)" in output


def test_flat_top_keeps_every_block_and_starts_the_detector_in_reset(monkeypatch, tmp_path):
    top = tmp_path / "top.sp"
    top.write_text("\n".join([".subckt prism_lanes ref vdd vss", "xring a vring vdd vss ring", "xpfd ref vring up vdd vss pfd",
                              ".ends prism_lanes"]))
    netlist = tmp_path / "cells.sp"
    netlist.write_text("\n".join([".subckt ring a vring vdd vss", "xcore vring vdd vss ring_core", ".ends ring"]))
    monkeypatch.setattr(blocks, "TOP", top)
    corner = blocks.Corner("ff", 0.7, tmp_path / "header.spice", netlist, tmp_path, 375e6)
    lines = loop.flat_top(corner)
    assert lines[:2] == ["xcore_xring vring vdd 0 ring_core", "xpfd ref vring up vdd 0 pfd"]
    assert lines[-2] == blocks.RING_START and "v(xpfd.upsetb)={vdd}" in lines[-1] and "v(xpfd.dnsetb)={vdd}" in lines[-1]
    assert not any(line.split()[-1] == "prism_lanes" for line in lines)


def test_pump_rc_reads_the_scaled_passives():
    netlist = "\n".join([".subckt chargepump up vcp vring vdd vss", "Cp vcp vss {1.5p*cscale} $ kick",
                         "Rh vcp vring {1.07k*rscale}", ".ends chargepump"])
    assert blocks.pump_rc(netlist, 1.2, 1.2) == pytest.approx(1.5e-12 * 1.07e3 * 1.44)
    with pytest.raises(RuntimeError, match="rh"):
        blocks.pump_rc(netlist.replace("Rh vcp", "Rx vcp"), 1.0, 1.0)
    with pytest.raises(ValueError):
        blocks.pump_rc(netlist.replace("1.07k", "lots"), 1.0, 1.0)


def test_start_code_moves_two_steps_inside_the_bank():
    assert loop.start_code(16) == 14
    assert loop.start_code(1) == 3


def test_reference_source_falls_at_each_edge():
    text = loop.reference_source([(1e-9, 0.5e-9)], 4e-9)
    assert text == "pwl(0 {vdd} 1e-09 {vdd} 1.02e-09 0 1.5e-09 0 1.52e-09 {vdd})"
    edges = loop.reference_edges(5e-9, 250e6, 3)
    assert edges[0][0] == loop.CALIBRATE
    assert [at for at, _ in edges[1:]] == pytest.approx([5e-9, 9e-9, 13e-9])


def test_settling_deck_has_no_ring_stage_or_divider(monkeypatch):
    text = (ROOT / "circuits" / "ring.sp").read_text()
    codes = numpy.array([14.0, 16, 18])
    oscillator = loop.Oscillator(numpy.array([0.45, 0.46, 0.47]), numpy.array([4.4e9, 4.5e9, 4.6e9]),
                                   numpy.full(3, 6e-4), codes)

    class Corner:
        netlist = ROOT / "circuits" / "ring.sp"
        vdd = 0.7

    lines = settle.settling_circuit(Corner, oscillator, 375e6)
    models = {line.split()[-1] for line in lines if re.match(r"x", line)}
    assert "ring_feed" in models and "storage_bank" in models and "pfd" in models
    assert not models & {"ring_core", "divider", "phase_buffer", "ring"}
    assert any(line.startswith("Bload vring") for line in lines)
    assert text


# MODEL COMPARISON

def test_model_trajectory_decays_by_kp_without_the_pole():
    parameters = loop.loop_model.LoopParameters(fref=250e6, kp=0.25, rc_s=0.0, step_ui=0.04, window_ui=1.0, lock_code=16)
    errors = loop.model_trajectory(parameters, 0.5, 16, 6, 0, lambda code: 0.0)
    assert errors == pytest.approx(0.5 * 0.75 ** numpy.arange(6))


def test_model_trajectory_takes_the_drift_with_its_sign():
    parameters = loop.loop_model.LoopParameters(fref=250e6, kp=0.25, rc_s=0.0, step_ui=0.04, window_ui=1.0, lock_code=16)
    errors = loop.model_trajectory(parameters, 0.0, 16, 2, 0, lambda code: 0.01)
    assert errors[1] == pytest.approx(-0.01)


def slot_waves(low_cycles, fref=250e6, cycles=8):
    time = numpy.linspace(0, (cycles + 1) / fref, 4000)
    low = numpy.zeros_like(time, dtype=bool)
    for cycle in low_cycles:
        low |= (time > (cycle + 0.05) / fref) & (time < (cycle + 0.95) / fref)
    return numpy.arange(cycles) / fref + 0.02 / fref, {"time": time, loop.SLOT_PROBE: numpy.where(low, 0.0, 0.7)}


def test_slot_phase_finds_the_slot_cycle():
    reference, waves = slot_waves([5])
    assert loop.slot_phase(reference, waves, 250e6, 0.35) == 5


def test_slot_phase_fails_without_exactly_one_slot():
    for cycles in ([], [1, 5]):
        reference, waves = slot_waves(cycles)
        with pytest.raises(RuntimeError, match="slots"):
            loop.slot_phase(reference, waves, 250e6, 0.35)


def test_children_cpu_counts_a_finished_child():
    before = blocks.children_cpu()
    subprocess.run([sys.executable, "-c", "sum(range(3000000))"], check=True)
    assert blocks.children_cpu() > before


def test_read_state_takes_the_first_or_last_row():
    at, first = blocks.read_state(CASES / "storage_start.txt", 0)
    assert at == 0 and first["b0"] == pytest.approx(0.735) and first["s0"] == 0
    at, last = blocks.read_state(CASES / "storage_start.txt", -1)
    assert at == pytest.approx(2.5e-12) and last["s0"] == pytest.approx(1e-3) and last["xbank.xc0.m"] == pytest.approx(0.734)
    assert not any("#" in node for node in last)


def test_read_state_fails_on_garbled_or_missing_input(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text((CASES / "storage_start.txt").read_text().replace("7.350000000e-01", "nan", 1))
    with pytest.raises(RuntimeError, match="not finite"):
        blocks.read_state(garbled, 0)
    short = tmp_path / "short.txt"
    short.write_text((CASES / "storage_start.txt").read_text().splitlines()[0] + "\n 0 0.7\n")
    with pytest.raises(RuntimeError, match="no complete rows"):
        blocks.read_state(short, 0)
    with pytest.raises(RuntimeError, match="cannot read"):
        blocks.read_state(tmp_path / "absent.txt", -1)


def test_ring_nodes_are_the_stages_and_buffers():
    lines = ["xcore_xring b0 b1 b2 b3 b4 b5 vring_core p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 ring_core",
             "xlane0 p0 lane0 vdd 0 phase_buffer", "xtap p0 clk vdd 0 phase_buffer",
             "xfeed_xring b0 iref vring vicp vdd 0 ring_feed", "Clane0 lane0 0 {20f*cscale}"]
    nets, prefixes = loop.ring_nodes(lines)
    assert nets == {f"p{phase}" for phase in range(8)} | {"lane0", "clk"}
    assert set(prefixes) == {"xcore_xring.", "xlane0.", "xtap."}


def test_pinned_nodes_hold_every_node_in_lines_of_eight():
    lines = blocks.pinned_nodes({f"n{index}": index / 10 for index in range(10)})
    assert lines == [".ic " + " ".join(f"v(n{index})={index / 10:.7g}" for index in range(8)), ".ic v(n8)=0.8 v(n9)=0.9"]


def test_without_bank_puts_the_cells_on_sources_and_drops_its_loads():
    lines = ["xstore up dn ref loop_en preset vwin s0 s1 stup vdd 0 storage_bank", "xpump up dn vicp s0 s1 vdd 0 chargepump",
             "Cstup stup 0 {2f*cscale}", "Cw_up up 0 {0.15f*cscale}", ".ic v(s0)={vdd} v(xstore.x0.m)={vdd}", ".ic v(phase)=0"]
    kept = loop.without_bank(lines, 1)
    assert not any("storage_bank" in line or "stup" in line or "xstore." in line for line in kept)
    assert "Cw_up up 0 {0.15f*cscale}" in kept and ".ic v(phase)=0" in kept
    assert "vs0 s0 0 {vdd*1}" in kept and "vs1 s1 0 {vdd*0}" in kept and len([line for line in kept if line.startswith("vs")]) == blocks.CODES


def test_fixed_nodes_are_the_own_ic_nodes_and_source_only_nodes():
    lines = ["vrst rst 0 {vdd}", "vdd vdd 0 {vdd}", "xbias en 0 iref vdd 0 bias", ".ic v(phase)=0 v(XSTORE.x0.m)=0.7"]
    assert loop.fixed_nodes(lines) == {"rst", "phase", "xstore.x0.m"}


def test_source_nodes_are_the_grounded_source_nodes_and_ic_nodes():
    lines = ["vdd vdd 0 {vdd}", "vprobe vring vring_core 0", "Rvdd_ref_grid vdd_ref_pin vdd_ref 10", "vdd_ref vdd_ref_pin 0 {vdd}",
             ".ic v(p0)=0 v(XPFD.upsetb)=0.7"]
    assert blocks.source_nodes(lines) == {"vdd", "vdd_ref_pin", "p0", "xpfd.upsetb"}


def test_warm_seeded_leaves_other_corners_alone(tmp_path):
    corner = blocks.Corner("tt", 0.7, tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path, None)
    deck = "* title\nvdd vdd 0 {vdd}\n.control\ntran 3e-12 3e-12 0 3e-12\n.endc\n.end\n"
    assert blocks.warm_seeded(deck, corner, "fit_bias") == (deck, 0.0)
    assert not list(tmp_path.iterdir())


def test_held_source_keeps_the_value_at_time_zero():
    assert loop.held_source("vloop_en loop_en 0 pwl(0 0 5e-10 0 5.2e-10 {vdd})") == "vloop_en loop_en 0 0"
    assert loop.held_source("vrst rst 0 pwl(0 {vdd} 8e-10 {vdd} 8.2e-10 0)") == "vrst rst 0 {vdd}"
    assert loop.held_source("vdd vdd 0 {vdd}") == "vdd vdd 0 {vdd}"


def feed_corner(monkeypatch, tmp_path, feed=True):
    cells = " ".join(f"s{cell}" for cell in range(blocks.CODES))
    top = tmp_path / "top.sp"
    top.write_text("\n".join([f".subckt prism_lanes vicp vring {cells} vdd vss",
                              f"xstore vicp vring {cells} vdd vss storage_bank", ".ends prism_lanes"]))
    monkeypatch.setattr(blocks, "TOP", top)
    instance = f"xfeed vicp vring vwin {cells} vdd vss storage_feed $ the feed" if feed else "Cdec vwin vss 2p"
    netlist = tmp_path / "cells.sp"
    netlist.write_text("\n".join([f".subckt storage_bank vicp vring {cells} vdd vss", instance, ".ends storage_bank",
                                   f".subckt storage_feed vicp vring vwin {cells} vdd vss", "Rlift vdd vwin 10k",
                                   ".ends storage_feed"]))
    return blocks.Corner("ff", 0.7, tmp_path / "header.spice", netlist, tmp_path, 250e6)


def test_feed_deck_holds_vicp_vring_and_the_cells_at_the_code(monkeypatch, tmp_path):
    corner = feed_corner(monkeypatch, tmp_path)
    lines = loop.feed_deck(corner, 3, {"vicp": 0.41, "vring": 0.39, "vwin": 0.2}, "fit_feed", 2.5e-12).split("\n")
    assert "vvicp vicp 0 0.41" in lines and "vvring vring 0 0.39" in lines
    assert "vs2 s2 0 {vdd*1}" in lines and "vs3 s3 0 {vdd*0}" in lines
    assert len([line for line in lines if line.startswith("vs")]) == blocks.CODES
    assert lines[lines.index(".control") - 1].split()[-3:] == ["vdd", "0", "storage_feed"]
    assert "wrdata fit_feed.txt all" in lines and not any("uic" in line or "vwin 0" in line for line in lines)


def test_feed_start_names_the_feed_nodes_in_the_top_level(monkeypatch, tmp_path):
    corner = feed_corner(monkeypatch, tmp_path)

    decks = {}

    def solved(deck, folder, name, needed=None):
        decks[name] = deck
        names = ["time", "vdd", "vicp", "vring", "s0", "vwin", "xfeed.amp", "vvicp#branch"]
        (folder / f"{name}.txt").write_text(" ".join(names) + "\n" + "0 0.7 0.41 0.39 0.7 0.388 0.34 1e-6\n")
        return "", 0.25

    monkeypatch.setattr(blocks, "run_spice", solved)
    feed, cpu = loop.feed_start(corner, 3, {"vicp": 0.41, "vring": 0.39}, "fit_feed", 2.5e-12)
    assert feed == {"xstore.vwin": pytest.approx(0.388), "xstore.xfeed.amp": pytest.approx(0.34)}

    # at ff the feed solves from its own solution at 27 C, and both runs count
    assert sorted(decks) == ["fit_feed", "fit_feed_warm"] and cpu == 0.5
    assert ".temp 27" in decks["fit_feed_warm"]
    assert ".nodeset v(vwin)=0.388 v(xfeed.amp)=0.34" in decks["fit_feed"]


def test_feed_start_fails_without_a_feed_or_a_solved_run(monkeypatch, tmp_path):
    corner = feed_corner(monkeypatch, tmp_path, feed=False)
    with pytest.raises(RuntimeError, match="storage_feed"):
        loop.feed_deck(corner, 3, {"vicp": 0.41, "vring": 0.39}, "fit_feed", 2.5e-12)
    corner = feed_corner(monkeypatch, tmp_path)
    monkeypatch.setattr(blocks, "run_spice", lambda deck, folder, name, needed=None: ("", 0.0))
    with pytest.raises(RuntimeError, match="cannot read"):
        loop.feed_start(corner, 3, {"vicp": 0.41, "vring": 0.39}, "fit_feed", 2.5e-12)
    with pytest.raises(KeyError):
        loop.feed_deck(corner, 3, {"vicp": 0.41}, "fit_feed", 2.5e-12)


def edge_file(path, edges, step=1e-12, stop=3e-9):
    """A wrdata file whose ref and fb rise through 0.35 V at the given times, in 100 ps pulses with 10 ps ramps."""
    times = numpy.arange(0, stop, step)

    def wave(rises):
        value = numpy.zeros_like(times)
        for rise in rises:
            value = numpy.maximum(value, numpy.clip(numpy.minimum((times - rise) / 10e-12 + 0.5, (rise + 100e-12 - times) / 10e-12),
                                                    0, 1) * 0.7)
        return value

    rows = [" time v(ref) v(fb)"] + [f"{t:.9e} {r:.9e} {f:.9e}" for t, r, f in zip(times, wave(edges["ref"]), wave(edges["fb"]))]
    path.write_text("\n".join(rows) + "\n")


class Corner375:
    vdd = 0.7


def test_first_edge_is_half_a_ui_ahead_less_the_driver(tmp_path):
    # Driver delay 15 ps on the calibration edge, divider edge at 1.7 ns: 0.5 UI at 4.5 GHz is 111.1 ps.
    edge_file(tmp_path / "a.txt", {"ref": [loop.CALIBRATE + 15e-12], "fb": [1.7e-9]})
    first = loop.first_edge(Corner375, 375e6, tmp_path / "a.txt")
    assert first == pytest.approx(1.7e-9 - 0.5 / 4.5e9 - 15e-12, abs=0.02e-12)


def test_first_edge_takes_the_first_divider_edge_after_reset(tmp_path):
    edge_file(tmp_path / "a.txt", {"ref": [loop.CALIBRATE + 15e-12], "fb": [0.5e-9, 1.6e-9, 2.5e-9]})
    assert loop.first_edge(Corner375, 375e6, tmp_path / "a.txt") == pytest.approx(1.6e-9 - 0.5 / 4.5e9 - 15e-12,
                                                                                          abs=0.02e-12)


def test_earliest_divider_edge_after_release_follows_the_calibration_edge(tmp_path):
    # The third clk edge after the release, at 4.5 GHz, and a slow 30 ps driver.
    edge_file(tmp_path / "a.txt", {"ref": [loop.CALIBRATE + 30e-12], "fb": [loop.RELEASE + 2 / 4.5e9]})
    assert loop.first_edge(Corner375, 375e6, tmp_path / "a.txt") > loop.CALIBRATED


def test_first_edge_fails_on_missing_or_early_edges(tmp_path):
    edge_file(tmp_path / "none.txt", {"ref": [loop.CALIBRATE + 15e-12], "fb": []})
    edge_file(tmp_path / "two.txt", {"ref": [loop.CALIBRATE + 15e-12, 1.4e-9], "fb": [1.6e-9]})
    edge_file(tmp_path / "early.txt", {"ref": [loop.CALIBRATE + 15e-12], "fb": [loop.RELEASE + 20e-12]})
    with pytest.raises(RuntimeError, match="0 divider edges"):
        loop.first_edge(Corner375, 375e6, tmp_path / "none.txt")
    with pytest.raises(RuntimeError, match="2 calibration edges"):
        loop.first_edge(Corner375, 375e6, tmp_path / "two.txt")
    with pytest.raises(RuntimeError, match="before the calibration edge ends"):
        loop.first_edge(Corner375, 375e6, tmp_path / "early.txt")
    with pytest.raises(ValueError):
        loop.first_edge(Corner375, 375e6, tmp_path / "absent.txt")


def test_pwl_values_are_the_source_numbers():
    text = loop.reference_source([(1e-9, 0.5e-9)], 4e-9)
    assert loop.pwl_values(text, 0.665) == "0 0.665 1e-09 0.665 1.02e-09 0 1.5e-09 0 1.52e-09 0.665"


def test_first_edge_refuses_a_short_low_phase_after_the_calibration_edge(tmp_path):
    # The ss case at 375 MHz: a divider edge that puts the first edge 7 ps after the calibration edge's return.
    runt = loop.CALIBRATED + 7e-12 + 0.5 / 4.5e9 + 15e-12
    edge_file(tmp_path / "a.txt", {"ref": [loop.CALIBRATE + 15e-12], "fb": [runt, runt + 2.78e-9]}, stop=5e-9)
    with pytest.raises(RuntimeError, match="short low phase"):
        loop.first_edge(Corner375, 375e6, tmp_path / "a.txt")
    later = loop.CALIBRATED + loop.LOW_PHASE + 1e-12 + 0.5 / 4.5e9 + 15e-12
    edge_file(tmp_path / "b.txt", {"ref": [loop.CALIBRATE + 15e-12], "fb": [later]})
    assert loop.first_edge(Corner375, 375e6, tmp_path / "b.txt") == pytest.approx(later - 0.5 / 4.5e9 - 15e-12, abs=0.02e-12)
