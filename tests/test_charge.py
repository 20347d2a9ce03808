import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import charge  # noqa: E402

TIME = numpy.linspace(0.0, 10e-9, 2001)


def pulses(height, width=100e-12, period=2.5e-9, first=0.5e-9):
    """A current of height during width at the start of every period."""
    phase = (TIME - first) % period
    return numpy.where((TIME >= first) & (phase < width), height, 0.0)


# CYCLE CHARGES

def test_known_charge_each_cycle():
    current = pulses(50e-6)
    found = charge.cycle_charges(TIME, current, numpy.full_like(TIME, 0.39), [0.3e-9, 2.8e-9, 5.3e-9], 1.5e-12)
    assert found == pytest.approx([5e-15, 5e-15], rel=0.02)


def test_charge_left_on_the_capacitor_counts():
    vcp = 0.39 + numpy.clip((TIME - 1e-9) / 1e-9, 0.0, 1.0) * 2e-3
    found = charge.cycle_charges(TIME, numpy.zeros_like(TIME), vcp, [0.5e-9, 3e-9, 5e-9], 1.5e-12)
    assert found == pytest.approx([3e-15, 0.0], abs=1e-18)


def test_a_net_sink_is_negative():
    found = charge.cycle_charges(TIME, pulses(-20e-6), numpy.full_like(TIME, 0.39), [0.3e-9, 2.8e-9], 1.5e-12)
    assert found[0] == pytest.approx(-2e-15, rel=0.02)


@pytest.mark.parametrize("edit", [
    lambda time, current, vcp, bounds: (time, current[:-1], vcp, bounds),
    lambda time, current, vcp, bounds: (time[::-1], current, vcp, bounds),
    lambda time, current, vcp, bounds: (time, numpy.where(time > 1e-9, numpy.nan, current), vcp, bounds),
    lambda time, current, vcp, bounds: (time, current, vcp, [2e-9, 1e-9]),
    lambda time, current, vcp, bounds: (time, current, vcp, [1e-9, 20e-9]),
    lambda time, current, vcp, bounds: (time, current, vcp, [1e-9]),
])
def test_garbled_waves_fail(edit):
    with pytest.raises(ValueError):
        charge.cycle_charges(*edit(TIME, pulses(50e-6), numpy.full_like(TIME, 0.39), [0.3e-9, 2.8e-9]), 1.5e-12)


# ZERO ERROR

def test_zero_error_charge_moves_along_the_slope():
    # 200 uA of pump current and 0.3 fC at zero error, read at 0.5 ps of lead
    errors = [0.5e-12, 0.5e-12, 0.5e-12, 5.5e-12, -4.5e-12]
    charges = [0.3e-15 + 200e-6 * error for error in errors]
    net, current = charge.zero_error_charge(errors, charges, (1, 2), (3, 4))
    assert net == pytest.approx(0.3e-15, rel=1e-6)
    assert current == pytest.approx(200e-6, rel=1e-6)


def test_zero_error_charge_keeps_its_sign():
    errors = [0.0, 0.0, 0.0, 5e-12, -5e-12]
    charges = [-0.4e-15 + 150e-6 * error for error in errors]
    net, _ = charge.zero_error_charge(errors, charges, (1, 2), (3, 4))
    assert net == pytest.approx(-0.4e-15, rel=1e-6)


def test_slope_cycles_in_either_order():
    errors = [0.0, 0.0, 0.0, -5e-12, 5e-12]
    charges = [0.2e-15 + 150e-6 * error for error in errors]
    net, current = charge.zero_error_charge(errors, charges, (1, 2), (3, 4))
    assert net == pytest.approx(0.2e-15, rel=1e-6)
    assert current == pytest.approx(150e-6, rel=1e-6)


@pytest.mark.parametrize("errors, charges", [
    ([0.0, 0.0, 0.0, 5e-12, 5e-12], [0.0, 0.0, 0.0, 1e-15, 0.0]),
    ([0.0, 0.0, 0.0, 5e-12, -5e-12], [0.0, 0.0, 0.0, -1e-15, 1e-15]),
    ([0.0, 0.0, 0.0, 5e-12], [0.0, 0.0, 0.0, 1e-15]),
    ([0.0, 0.0, numpy.nan, 5e-12, -5e-12], [0.0, 0.0, 0.0, 1e-15, -1e-15]),
])
def test_unusable_cycles_fail(errors, charges):
    with pytest.raises(ValueError):
        charge.zero_error_charge(errors, charges, (1, 2), (3, 4))


# PAIRING

def test_errors_pair_each_fb_edge_with_its_ref_edge():
    feedback = [1e-9 + cycle * charge.PERIOD for cycle in range(3)]
    reference = [edge - lead for edge, lead in zip(feedback, (0.0, 2e-12, -3e-12))]
    assert charge.paired_errors(reference, feedback, 3) == pytest.approx([0.0, 2e-12, -3e-12], abs=1e-18)


def test_a_missing_ref_edge_fails():
    feedback = [1e-9 + cycle * charge.PERIOD for cycle in range(3)]
    with pytest.raises(ValueError):
        charge.paired_errors([feedback[0], feedback[2]], feedback, 3)
    with pytest.raises(ValueError):
        charge.paired_errors([feedback[0], feedback[1] + 0.4 * charge.PERIOD, feedback[2]], feedback, 3)
