import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import blocks  # noqa: E402
import measure  # noqa: E402
import storage  # noqa: E402
from storage import Cycle, CycleResult  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7


# STIMULUS

def test_pulse_spans_put_the_leading_pulse_first():
    up, dn = storage.pulse_spans([Cycle(30e-12), Cycle(-20e-12)])
    assert dn[0][0] - up[0][0] == pytest.approx(30e-12)
    assert up[1][0] - dn[1][0] == pytest.approx(20e-12)
    assert up[0][1] == dn[0][1] == pytest.approx(dn[0][0] + storage.RESET_DELAY)
    assert up[1][0] - storage.START == pytest.approx(storage.PERIOD + storage.PFD_DELAY + 20e-12)


def test_preset_spans_cover_the_preset_cycles():
    spans = storage.preset_spans([Cycle(0), Cycle(0, preset=True), Cycle(0, preset=True), Cycle(0)])
    assert spans == [pytest.approx((storage.START + storage.PERIOD + storage.PRESET_DELAY,
                                    storage.START + 3 * storage.PERIOD + storage.PRESET_DELAY))]


def test_falling_pulses_start_high():
    text = storage.falling_pulses([(1e-9, 2e-9)])
    assert text == "pwl(0 {vdd} 1e-09 {vdd} 1.02e-09 0 2e-09 0 2.02e-09 {vdd})"


def test_bank_state_sets_code_and_counter():
    lines = storage.bank_state(3, 6)
    assert "v(s2)={vdd}" in lines[2] and "v(xbank.x2.sb)=0" in lines[2]
    assert "v(s3)=0" in lines[3] and "v(xbank.x3.sb)={vdd}" in lines[3]
    counter = {line.split()[1]: line for line in lines if "count" in line}
    assert counter["v(xbank.count0)=0"] and counter["v(xbank.count1)={vdd}"] and counter["v(xbank.count2)={vdd}"]
    assert any("v(xbank.cmd_up)=0" in line for line in lines)


def test_flop_state_opens_the_masters_clocked_low():
    lines = {line.split()[1].split("=")[0]: line for line in storage.flop_state(6)}
    assert "v(xbank.xc0.m)={vdd}" in lines["v(xbank.count0)"]  # ref low, master holds d = count0_b
    assert "v(xbank.xc1.m)={vdd}" in lines["v(xbank.count1)"]  # clocked high by count0_b, master holds q
    assert "v(xbank.xc2.m)=0" in lines["v(xbank.count2)"]  # clocked low by count1_b, master holds count2_b
    assert "v(xbank.xc2.clkb)={vdd}" in lines["v(xbank.count2)"] and "clkb" not in lines["v(xbank.win_up)"]
    assert "v(xbank.xcmu.m)=0" in lines["v(xbank.cmd_up)"] and "v(xbank.xcmu.mf)=0" in lines["v(xbank.cmd_up)"]


def test_read_start_takes_the_first_row_without_internal_nodes():
    state = storage.read_start(CASES / "storage_start.txt")
    assert state == {"b0": pytest.approx(0.735), "xbank.xc0.m": pytest.approx(0.735), "s0": 0.0}


def test_read_start_fails_on_a_missing_or_late_file(tmp_path):
    with pytest.raises(RuntimeError):
        storage.read_start(tmp_path / "missing.txt")
    late = tmp_path / "late.txt"
    late.write_text("\n".join((CASES / "storage_start.txt").read_text().splitlines()[::2]))
    with pytest.raises(RuntimeError):
        storage.read_start(late)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text((CASES / "storage_start.txt").read_text().replace("7.350000000e-01", "nan", 1))
    with pytest.raises(RuntimeError):
        storage.read_start(garbled)


def test_pinned_nodes_hold_every_node_but_the_excluded():
    state = {f"n{index}": index / 10 for index in range(10)}
    lines = blocks.pinned_nodes(state, {"n3"})
    assert len(lines) == 2 and all(line.startswith(".ic ") for line in lines)
    text = " ".join(lines)
    assert "v(n9)=0.9" in text and "v(n3)" not in text and text.count("v(") == 9


def test_split_start_decks_meet_at_the_feed_nets_and_the_cells():
    bank_cells = Path(__file__).resolve().parent.parent / "circuits" / "storage_bank.sp"
    corner = blocks.Corner("ff", 0.735, Path("header.spice"), bank_cells, Path("."), None)
    ring = storage.ring_start_deck(corner, 23, 18, "lock_ring")
    assert "xbank" not in ring and "xring" in ring and blocks.RING_START in ring
    assert "vs17 s17 0 {vdd*1}" in ring and "vs18 s18 0 {vdd*0}" in ring
    bank = storage.bank_start_deck(corner, 23, 18, [Cycle(0.0)], "lock_bank", {"vicp": 0.3456, "vring": 0.4321})
    assert "xring" not in bank and "xbias" not in bank
    assert "vvicp_source vicp 0 0.3456" in bank and "vvring_source vring 0 0.4321" in bank
    assert ".ic v(s17)={vdd} v(xbank.x17.sb)=0" in bank and "v(xbank.count0)" not in bank
    assert "wrdata lock_bank.txt all" in bank and "tran 4e-12 4e-12" in bank
    assert "storage_bank_start" not in bank and bank.count(" storage_bank\n") == 1


def test_lock_cycles_put_the_up_edge_in_the_first_slot_and_a_dn_step_in_the_next():
    prime, *cycles = storage.lock_cycles(1, (27e-12, 25e-12), burst=60e-12)
    assert prime == storage.PRIME and prime.lead == 0
    assert len(cycles) == 10 and cycles[0].lead == pytest.approx(27e-12)
    assert [cycle.lead for cycle in cycles[1:3]] == pytest.approx([26e-12, 28e-12])
    assert [cycle.lead for cycle in cycles[3:6]] == pytest.approx([-24e-12, -26e-12, -25e-12])
    assert cycles[8].lead == pytest.approx(-60e-12) and cycles[9].lead == 0


def test_lock_cycles_open_with_an_up_step_below():
    prime, *cycles = storage.lock_cycles(-1, (27e-12, 25e-12), burst=60e-12)
    assert prime == storage.PRIME and len(cycles) == 6 and cycles[0].lead == pytest.approx(60e-12)
    assert [cycle.lead for cycle in cycles[1:]] == pytest.approx([-24e-12, -26e-12, 26e-12, 28e-12, 27e-12])


def test_estimate_cycles_take_preset_at_the_top_rail_only():
    (top_prime, *top), (bottom_prime, *bottom) = storage.estimate_cycles(1, 25e-12), storage.estimate_cycles(-1, 25e-12)
    assert top_prime == bottom_prime == storage.PRIME
    assert [cycle.preset for cycle in top] == [False, False, True, False]
    assert top[0].lead == pytest.approx(storage.ESTIMATE_LEAD * 25e-12) and top[1].lead < 0
    assert len(bottom) == 2 and bottom[0].lead < 0 < bottom[1].lead


def test_tie_estimates_remove_the_driver_skew():
    cycles = [Cycle(30e-12), Cycle(-30e-12)]
    results = [CycleResult(30.5e-12, 1, 0, 32, 0, 0, 1, 0, 27e-12, 40e-12),
               CycleResult(-29.5e-12, 0, 1, 32, 0, 0, 1, 0, 40e-12, 26e-12)]
    assert storage.tie_estimates(cycles, results) == pytest.approx((26.5e-12, 26.5e-12))


# READING A RUN

def square(time, starts, width, delay=0.0):
    # edges and samples compared on a 1 fs grid, so that rounding never moves an edge by a sample
    wave, grid = numpy.zeros_like(time), numpy.round(time, 15)
    for start in starts:
        wave[(grid >= round(start + delay, 15)) & (grid < round(start + delay + width, 15))] = VDD
    return wave


def two_cycles(leads, codes):
    """Waves of two cycles: pulses with the given leads, requests 27 ps apart per stage, a step up at the second."""
    time = numpy.arange(0, storage.START + 2 * storage.PERIOD, 0.5e-12)
    starts = storage.cycle_starts(2)
    waves = {"time": time, "v(ref)": square(time, starts, storage.PERIOD / 2)}
    up = [start + 50e-12 + max(0.0, -lead) for start, lead in zip(starts, leads)]
    dn = [start + 50e-12 + max(0.0, lead) for start, lead in zip(starts, leads)]
    waves["v(up)"], waves["v(dn)"] = square(time, up, 100e-12), square(time, dn, 100e-12)
    stage = 27e-12
    waves["v(xbank.req_u1)"] = square(time, up, 300e-12, 60e-12)
    waves["v(xbank.req_u2)"] = square(time, up, 300e-12, 60e-12 + stage)
    waves["v(xbank.req_d1)"] = square(time, dn, 300e-12, 60e-12)
    waves["v(xbank.req_d2)"] = square(time, dn, 300e-12, 60e-12 + stage)
    waves["v(stup)"] = square(time, starts[:1], storage.PERIOD, 300e-12)
    waves["v(stdn)"] = numpy.zeros_like(time)
    waves["code"] = numpy.where(time < starts[1] + 400e-12, codes[0], codes[1]).astype(float)
    for name in ("bubbles", "undecided", "v(top)", "v(bottom)"):
        waves[name] = numpy.zeros_like(time)
    return waves


def test_read_cycles_finds_leads_decisions_and_tie():
    initial, results = storage.read_cycles(two_cycles([30e-12, -10e-12], (5, 6)), VDD, 2)
    assert initial == 5
    assert results[0].lead == pytest.approx(30e-12, abs=0.1e-12)
    assert results[1].lead == pytest.approx(-10e-12, abs=0.1e-12)
    assert results[0].up > 0.9 and results[0].dn < 0.1 and results[1].up < 0.1
    assert [result.code for result in results] == [5, 6]
    assert results[0].window_up == pytest.approx(27e-12, abs=0.6e-12)
    assert results[1].window_dn == pytest.approx(27e-12, abs=0.6e-12)


def test_read_cycles_fails_without_enough_reference_edges():
    waves = two_cycles([30e-12, 0.0], (5, 5))
    with pytest.raises(RuntimeError, match="reference edges"):
        storage.read_cycles(waves, VDD, 3)


def test_read_cycles_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "lock.txt"
    path.write_text((CASES / "wrdata_sample.txt").read_text().replace("e-", "x-", 1))
    with pytest.raises(ValueError):
        measure.read_wrdata(path, storage.PROBES)


# CHECKS

def result(lead=0.0, up=0.0, dn=0.0, code=16, top=0.0, bottom=0.0, bubbles=0, undecided=0):
    return CycleResult(lead, up, dn, code, bubbles, undecided, top, bottom, None, None)


def test_a_slot_step_one_cycle_late_passes():
    cycles = [storage.PRIME, Cycle(40e-12, "edge"), Cycle(0.0)]
    results = [result(), result(40e-12, up=1.0), result(code=17)]
    assert storage.check_cycles(cycles, 16, results, (27e-12, 27e-12)) == dict.fromkeys(storage.FAILURES, 0)


def test_a_step_in_the_decision_cycle_is_an_edge_failure():
    cycles = [storage.PRIME, Cycle(40e-12, "edge"), Cycle(0.0)]
    results = [result(), result(40e-12, up=1.0, code=17), result(code=17)]
    assert storage.check_cycles(cycles, 16, results)["edge"] == 2


def test_a_step_outside_the_slot_is_a_slot_violation():
    cycles = [storage.PRIME, Cycle(0.0), Cycle(-40e-12), Cycle(0.0)]
    results = [result(), result(), result(-40e-12, dn=1.0), result(code=15)]
    assert storage.check_cycles(cycles, 16, results)["slot"] == 1


def test_a_missed_decision_and_a_late_one_are_caught():
    cycles = [Cycle(40e-12, "edge"), Cycle(10e-12, "edge")]
    results = [result(40e-12, up=0.0), result(10e-12, up=0.5)]
    assert storage.check_cycles(cycles, 16, results, (27e-12, 27e-12))["edge"] == 2


def test_a_wrap_past_the_top_rail_and_a_wrong_flag_are_rail_failures():
    cycles = [Cycle(60e-12, "rail"), Cycle(0.0, "rail")]
    results = [result(60e-12, up=1.0, code=32, top=1.0), result(code=0, bottom=0.0)]
    assert storage.check_cycles(cycles, 32, results)["rail"] == 2


def test_preset_must_give_16_and_restart_the_slot_counter():
    cycles = [Cycle(60e-12, "preset", preset=True)] + [Cycle(60e-12, "preset")] * 9
    good = [result(60e-12), result(60e-12)] + [result(60e-12, up=1.0)] * 7 + [result(60e-12, up=1.0, code=17)]
    assert storage.check_cycles(cycles, 30, good, (27e-12, 27e-12))["preset"] == 0
    early = good[:8] + [result(60e-12, up=1.0, code=17)] * 2
    assert storage.check_cycles(cycles, 30, early, (27e-12, 27e-12))["preset"] == 2
    bad = [result(60e-12, code=17)] * 2 + [result(60e-12, up=1.0, code=17)] * 7 + [result(60e-12, up=1.0, code=18)]
    assert storage.check_cycles(cycles, 30, bad, (27e-12, 27e-12))["preset"] == 1


def test_tie_window_uses_the_cycles_near_the_tie():
    results = [CycleResult(26e-12, 0, 0, 16, 0, 0, 0, 0, 27.2e-12, 30e-12),
               CycleResult(28e-12, 1, 0, 16, 0, 0, 0, 0, 27.4e-12, 31e-12),
               CycleResult(-27e-12, 0, 1, 16, 0, 0, 0, 0, 20e-12, 26.5e-12),
               CycleResult(60e-12, 1, 0, 16, 0, 0, 0, 0, 24e-12, 28e-12)]
    assert storage.tie_window(results, 1) == pytest.approx(27.3e-12)
    assert storage.tie_window(results, -1) == pytest.approx(26.5e-12)


def test_tie_window_fails_far_from_the_edge():
    results = [CycleResult(60e-12, 1, 0, 16, 0, 0, 0, 0, 27e-12, 27e-12)]
    with pytest.raises(RuntimeError, match="window"):
        storage.tie_window(results, 1)


def test_unit_step_is_the_first_code_step():
    tuning = {(4, 0): blocks.Tuning(3.0e9, 0.4, 1e-3), (4, 1): blocks.Tuning(3.0105e9, 0.4, 1e-3)}
    assert storage.unit_step(tuning, 4) == pytest.approx(0.0035)


def test_unit_step_fails_when_the_code_slows_the_ring():
    tuning = {(4, 0): blocks.Tuning(3.0e9, 0.4, 1e-3), (4, 1): blocks.Tuning(2.99e9, 0.4, 1e-3)}
    with pytest.raises(RuntimeError, match="does not rise"):
        storage.unit_step(tuning, 4)


def test_unit_step_points_end_each_code_on_a_settled_slot():
    points = storage.unit_step_points(7)
    assert points[-1] == (7, 1) and points.index((7, 1)) >= 2 and points[1] == (7, 0)
    assert points[points.index((7, 1)) - 1] == (7, 0)


def test_settled_bank_starts_warm_then_settles_by_uic_from_the_warm_state(tmp_path, monkeypatch):
    decks = {}

    def fake_run(deck, folder, name, needed=None):
        decks[name] = deck
        (Path(folder) / f"{name}.txt").write_text((CASES / "storage_start.txt").read_text())
        return "", 0.0

    monkeypatch.setattr(blocks, "run_spice", fake_run)
    corner = blocks.Corner("ff", 0.735, Path("header.spice"), Path("cells.spice"), tmp_path, None)
    deck = "\n".join(["* bank", "vb0 b0 0 {vdd}", "xbank b0 s0 vdd 0 storage_bank", ".ic v(s0)={vdd}",
                      ".control", "tran 4e-12 4e-12 0 4e-12", "wrdata lock_bank.txt all", ".endc", ".end"])
    state = storage.settled_bank(deck, corner, "lock_bank")
    assert ".temp 27" in decks["lock_bank_warm"] and "wrdata lock_bank_warm.txt all" in decks["lock_bank_warm"]
    settle = decks["lock_bank"]
    assert " uic" in settle and ".temp" not in settle and ".ic v(s0)={vdd}" not in settle
    assert "v(xbank.xc0.m)=0.735" in settle and "v(s0)=0" in settle and "v(b0)" not in settle
    assert state["xbank.xc0.m"] == pytest.approx(0.734) and state["s0"] == pytest.approx(0.001)


def test_check_cycles_lists_each_miss_with_its_cycle():
    cycles = [Cycle(27e-12, check="edge"), Cycle(0.0)]
    results = [CycleResult(27e-12, 0.1, 0.1, 16, 0, 0, 0.0, 0.0, None, None),
               CycleResult(0.0, 0.1, 0.1, 17, 0, 0, 0.0, 0.0, None, None)]
    misses = []
    failures = storage.check_cycles(cycles, 16, results, (25e-12, 25e-12), misses)
    assert sum(failures.values()) == len(misses) >= 2
    assert misses[0][:2] == (0, "edge") and "27.00 ps" in misses[0][2]


def test_deck_step_follows_the_ring_under_the_corner_cap():
    tt = blocks.Corner("tt", 0.7, Path("h"), Path("n"), Path("."), None)
    ss = blocks.Corner("ss", 0.665, Path("h"), Path("n"), Path("."), None)
    assert storage.deck_step(tt, 3.0e9) == pytest.approx(6.66e-12, abs=1e-18)
    assert storage.deck_step(tt, 4.5e9) == pytest.approx(4.44e-12, abs=1e-18)
    assert storage.deck_step(ss, 3.0e9) == pytest.approx(4e-12, abs=1e-18)
    assert storage.deck_step(tt) == pytest.approx(4e-12)


# WINDOW SEEDS

FEED_NETLIST = """\
.subckt storage_feed_unit on vm copy vdd vss
Ncopy copy gate vdd vdd pmos_lvt l=160n nfin=1
Npass gate on vm vss nmos_lvt l=20n nfin=1
Cw_gate gate vss {0.15f*cscale}
.ends storage_feed_unit
.subckt storage_feed vicp vring vwin s0 s1
+ vdd vss
Ncopy vwin vicp vdd vdd pmos_lvt l=160n nfin=1 m=176 $ feed copy
xunit0 s0 vicp vwin vdd vss storage_feed_unit
xunit1 s1 vicp vwin vdd vss storage_feed_unit
Nsense amp vring tail vss nmos_lvt l=80n nfin=2 m=64
Nfollow amp vwin tail vss nmos_lvt l=80n nfin=2 m=1
.ends storage_feed
.subckt storage_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2
Nn y a vss vss nmos_lvt l=20n nfin=2
.ends storage_inv
.subckt storage_cell_set below above s vdd vss
Nso s below vss vss nmos_lvt l=20n nfin=2
.ends storage_cell_set
.subckt storage_bank up s0 s1 stup vicp vring vdd vss
xfeed vicp vring vwin s0 s1 vdd vss storage_feed
x0 vdd s1 s0 vdd vss storage_cell_set
xa up a vdd vss storage_inv
xb a stup vdd vss storage_inv
xc s0 c vdd vss storage_inv
xd c d vdd vss storage_inv
Cw_c c vss {0.15f*cscale}
Cw_d d vss {0.15f*cscale}
Cw_a a vss {0.15f*cscale}
.ends storage_bank
"""


def test_feed_offsets_are_fixed_by_the_seed():
    first, again, other = (storage.feed_offsets(FEED_NETLIST, seed) for seed in (3, 3, 4))
    assert first == again and first != other
    assert set(first) == {("", "Ncopy"), ("", "Nsense"), ("", "Nfollow"), ("xunit0", "Ncopy"), ("xunit0", "Npass"),
                          ("xunit1", "Ncopy"), ("xunit1", "Npass")}
    assert first[("xunit0", "Ncopy")] != first[("xunit1", "Ncopy")]


def test_feed_offsets_scale_as_one_over_the_root_of_m():
    draws = [storage.feed_offsets(FEED_NETLIST, seed) for seed in range(1, 2001)]
    single = numpy.std([draw[("", "Nfollow")] for draw in draws])
    wide = numpy.std([draw[("", "Nsense")] for draw in draws])
    copy = numpy.std([draw[("", "Ncopy")] for draw in draws])
    assert single == pytest.approx(15e-3, rel=0.06)
    assert wide == pytest.approx(15e-3 / 8, rel=0.06)
    assert copy == pytest.approx(15e-3 / 176 ** 0.5, rel=0.06)


def test_feed_offsets_fail_without_a_feed_transistor():
    bare = FEED_NETLIST.replace("Ncopy vwin", "Rcopy vwin").replace("Nsense", "Rsense").replace("Nfollow", "Rfollow")
    bare = bare.replace("xunit0", "* xunit0").replace("xunit1", "* xunit1")
    with pytest.raises(RuntimeError, match="no transistor"):
        storage.feed_offsets(bare, 1)
    with pytest.raises(RuntimeError, match="storage_feed"):
        storage.feed_offsets(FEED_NETLIST.replace("storage_feed ", "other_feed "), 1)


def test_window_netlist_sets_each_offset_once_and_prunes_the_cells():
    text = storage.window_netlist(FEED_NETLIST, 5)
    offsets = storage.feed_offsets(FEED_NETLIST, 5)
    assert text.count("delvtrand=") == len(offsets) == 7
    assert f"delvtrand={offsets[('xunit1', 'Ncopy')]:.6e}" in text
    assert "xunit1 s1 vicp vwin vdd vss storage_feed_unit_xunit1" in text
    assert ".subckt storage_feed_unit_xunit1 on vm copy vdd vss" in text
    bank = blocks.subckt_lines(text, "storage_bank")
    names = [line.split()[0] for line in bank[1:-1]]
    assert names == ["xfeed", "xa", "xb", "Cw_a"]  # the cell, then the chain it left driving nothing
    assert "delvtrand" not in storage.window_netlist(FEED_NETLIST)


def test_seed_figures_shift_the_lock_windows_and_take_the_worst():
    nominal, windows = (30e-12, 28e-12), (31e-12, 27e-12)
    seeded = {1: (30.3e-12, 27.6e-12), 2: (29.4e-12, 28.2e-12)}
    shifted, sigma = storage.seed_figures(nominal, seeded, windows)
    assert shifted == [pytest.approx((31.3e-12, 26.6e-12)), pytest.approx((30.4e-12, 27.2e-12))]
    assert sigma == pytest.approx(numpy.std([30.3, 29.4], ddof=1) / 30 * 100)
    swapped, again = storage.seed_figures(nominal[::-1], {seed: pair[::-1] for seed, pair in seeded.items()}, windows[::-1])
    assert again == pytest.approx(sigma)
    assert [pair[::-1] for pair in swapped] == shifted


def test_seed_figures_need_two_seeds():
    with pytest.raises(ValueError):
        storage.seed_figures((30e-12, 28e-12), {1: (30e-12, 28e-12)}, (30e-12, 28e-12))


def test_run_control_takes_the_deck_step_at_every_corner():
    for name in ("tt", "ss", "ff"):
        corner = blocks.Corner(name, 0.7, Path("h"), Path("n"), Path("."), None)
        control = storage.run_control(corner, 10e-9, "window")
        assert f"tran {storage.deck_step(corner):.6g} 1e-08 0 {storage.deck_step(corner):.6g}" in control
