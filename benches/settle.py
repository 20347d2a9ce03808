import math
import multiprocessing
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy

import blocks
import loop
import measure

CYCLES = 48
LAST = 16
TRANSISTOR_CYCLES = 10
EDGE = 30e-12  # behavioural divider edge, sharpened by the kit inverter
# The 48-cycle run steps at Tout/50, but at most 5 ps at ff: at 6.66 ps and 250 MHz it stalled
# at the reference driver at ff in one run of two.
SETTLE_STEP = {"ff": 5e-12}


# BEHAVIOURAL RING STAGES AND DIVIDER

def curve(volts, values, node):
    """A quadratic through the points, carried on as a straight line past the fitted span."""
    c2, c1, c0 = numpy.polyfit(volts, values, 2)
    low, high = float(min(volts)), float(max(volts))
    x = f"min(max(v({node}),{low:.6g}),{high:.6g})"
    return f"({c0:.10g}+({c1:.10g})*{x}+({c2:.10g})*{x}*{x}+(({c1:.10g})+2*({c2:.10g})*{x})*(v({node})-{x}))"


def behavioural_lines(oscillator, fref, first, vdd):
    """The ring stages as a load on vring with a phase integrator, and the divider as a waveform of that phase.

    The phase node holds the output phase less 12 fref t, in output UI, so it stays near zero
    and the solver's relative tolerance does not swamp it over hundreds of cycles. The
    divider's own delay is a fixed shift that the alignment run takes out, so it is left out,
    and div4, which nothing reads here, is held low.
    """
    f0 = blocks.DIVIDE * fref
    sharpness = 2 / (math.pi * fref * EDGE)
    psi = f"(({f0:.10g})*(time-{first:.10g})+v(phase))/{blocks.DIVIDE}+1"
    return [
        ".subckt oscillator vring phase vss",
        f"Bload vring vss I={curve(oscillator.volts, oscillator.current, 'vring')}",
        f"Bphase vss phase I=1e-12*({curve(oscillator.volts, oscillator.frequency, 'vring')}-{f0:.10g})",
        "Cphase phase vss 1p",
        "Rphase phase vss 1e12",
        ".ends oscillator",
        # No edge before the first: psi passes 0.75 while the output is low.
        ".subckt divider_model phase fbb div4 vss",
        f"Bfbb fbb vss V=({psi})>0.75 ? {vdd / 2:.6g}*(1-tanh({sharpness:.6g}*sin(6.283185307*({psi})))) : {vdd:.6g}",
        "Rdiv4 div4 vss 10k",
        ".ends divider_model",
        "xoscillator vring phase 0 oscillator",
        "xdivider_model phase fbb div4 0 divider_model",
        f"xfb_driver 0 vdd fbb fb {loop.DRIVER}",
        *blocks.driver_drains("xfb_driver"),
        ".ic v(phase)=0",
    ]


def settling_circuit(corner, oscillator, fref):
    first = loop.RELEASE + 1 / fref
    return (blocks.top_lines(corner.netlist.read_text(), {"ring_core", "divider", "phase_buffer"})
            + behavioural_lines(oscillator, fref, first, corner.vdd))


# TRANSISTOR CYCLES

def count_error(clock_edges, feedback_edges):
    """Largest difference from 12 of the output cycles counted between consecutive feedback edges."""
    feedback = numpy.sort(numpy.asarray(feedback_edges, dtype=float))
    clock = numpy.asarray(clock_edges, dtype=float)
    if feedback.size < 2:
        raise ValueError("need at least two feedback edges")
    counts = [int(numpy.count_nonzero((clock > start) & (clock <= stop))) for start, stop in zip(feedback[:-1], feedback[1:])]
    return max(abs(count - blocks.DIVIDE) for count in counts), counts


def correction_share(errors, cycles=TRANSISTOR_CYCLES):
    """Share of the starting error removed by the last of the cycles; negative when the error grew."""
    errors = numpy.asarray(errors, dtype=float)
    if errors.size < cycles:
        raise ValueError(f"{errors.size} errors, need {cycles}")
    if abs(errors[0]) < 1e-3:
        raise ValueError("no starting error to correct")
    return float((errors[0] - errors[cycles - 1]) / errors[0])


def cycle_power_mw(waves, reference, fref, vdd, cycles=TRANSISTOR_CYCLES):
    """Mean power drawn from vdd over whole reference cycles from the first reference edge, in mW."""
    if len(reference) < 1:
        raise ValueError("no reference edge")
    start = float(reference[0])
    return measure.average_power(waves["time"], waves["i(vdd)"], vdd, start, start + cycles / fref) * 1e3


def model_error(parameters, measured, code, phase, drift_ui):
    """The model started at a run's first error and code, and its largest difference from the run as a
    share of that first error, in percent. Returns (percent, the model's trajectory)."""
    measured = numpy.asarray(measured, dtype=float)
    if measured.ndim != 1 or measured.size < 2 or not numpy.all(numpy.isfinite(measured)):
        raise ValueError(f"need a finite trajectory of at least two cycles, got {measured.tolist()}")
    if abs(measured[0]) < 1e-3:
        raise ValueError("no starting error to compare against")
    modelled = loop.model_trajectory(parameters, measured[0], code, measured.size, phase, drift_ui)
    return loop.trajectory_error_pct(measured, modelled, measured[0]), modelled


def drift(oscillator, fref):
    """The output's advance over one reference cycle at a code, in output UI, from the fitted frequency."""
    return lambda code: (oscillator.frequency_at(code) - blocks.DIVIDE * fref) / fref


def settling_run(corner, band, lock, oscillator):
    """The 48 behavioural cycles from the start code: (errors, codes, step-slot phase)."""
    fref, half = corner.fref, corner.vdd / 2
    circuit = settling_circuit(corner, oscillator, fref)
    step = loop.rule_step(fref, SETTLE_STEP.get(corner.name, 1.0))
    waves, reference, errors, codes, _, _ = loop.closed_loop(corner, band, loop.start_code(lock), fref, CYCLES, "settle",
                                                             step,
                                                             probes=[loop.SLOT_PROBE], circuit=circuit)
    return errors, codes, loop.slot_phase(reference, waves, fref, half)


def transistor_cycles(corner, band, lock, oscillator):
    """The ten transistor cycles from lock with the step, and the model's trajectory from the same start."""
    fref, half = corner.fref, corner.vdd / 2
    # As one instance the top level finds no operating point at ff; opened, its bank is settled first.
    opened = loop.flat_top(corner) if corner.name in loop.SETTLED_START else None
    # The closed run goes first: where its deck fails, the kick is not run.
    waves, reference, errors, codes, _, _ = loop.closed_loop(corner, band, lock, fref, TRANSISTOR_CYCLES, "cycles",
                                                             loop.transistor_step(corner, oscillator),
                                                             probes=["v(@clk)", loop.SLOT_PROBE], circuit=opened)
    parameters, _ = loop.model_parameters(corner, band, lock, oscillator.frequency_at(lock), oscillator.step_hz(lock))
    feedback = measure.crossings(waves["time"], waves["fb"], half)
    feedback = feedback[feedback > reference[0] - 0.5 / fref]
    worst, counts = count_error(measure.crossings(waves["time"], waves["v(@clk)"], half), feedback)
    phase = loop.slot_phase(reference, waves, fref, half)
    percent, modelled = model_error(parameters, errors, lock, phase, drift(oscillator, fref))
    power = cycle_power_mw(waves, reference, fref, corner.vdd)
    return errors, codes, worst, counts, modelled, percent, power, parameters, phase


def main():
    started = blocks.children_cpu()
    corner = blocks.corner_from_environment()
    if corner.fref is None:
        raise RuntimeError("SIGNOFF_FREF is unset: the settling bench runs at a row's reference frequency")
    pick = blocks.band_search(corner, blocks.DIVIDE * corner.fref)
    band = pick.band
    oscillator, lock, _ = loop.lock_oscillator(corner, band, pick.code, blocks.DIVIDE * corner.fref, pick=pick)

    # The 48-cycle run goes to a process of its own beside the transistor cycles, so that the
    # bench takes the longer of the two: the settling runs are the longest of the sign-off and
    # end it. The process is spawned, not forked, because the closed-loop decks fork ngspice
    # sessions of their own.
    with ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("spawn")) as pool:
        settling = pool.submit(settling_run, corner, band, lock, oscillator)
        cycles = transistor_cycles(corner, band, lock, oscillator)
        settled = settling.result()
    steps, steps_codes, worst, counts, modelled, cycles_error, power, parameters, phase = cycles
    errors, codes, settling_phase = settled
    settling_error, settling_modelled = model_error(parameters, errors, loop.start_code(lock), settling_phase,
                                                    drift(oscillator, corner.fref))

    print(f"band = {band}")
    print(f"lock_code = {lock}")
    print(f"start_code = {loop.start_code(lock)}")
    print(f"f_lock_ghz = {oscillator.frequency_at(lock) / 1e9:.5f}")
    print(f"step_pct = {oscillator.step_hz(lock) / oscillator.frequency_at(lock) * 100:.4f}")
    print(f"start_error_ui = {errors[0]:.4f}")
    print(f"lock_error_ui = {measure.lock_error_ui(errors, LAST):.4f}")
    print(f"final_code = {codes[-1]}")
    print(f"steps_last16 = {measure.steps_in_window(codes, LAST)}")
    print(f"model_error_settling_pct = {settling_error:.3f}")
    print(f"settling_slot_phase = {settling_phase}")
    print(f"cycles_start_error_ui = {steps[0]:.4f}")
    print(f"count_error = {worst}")
    print(f"correction_share = {correction_share(steps):.4f}")
    print(f"model_error_pct = {cycles_error:.3f}")
    print(f"power_mw = {power:.4f}")
    print(f"kp = {parameters.kp:.4f}")
    print(f"rc_ns = {parameters.rc_s * 1e9:.4f}")
    print(f"window_ui = {parameters.window_ui:.4f}")
    print(f"slot_phase = {phase}")
    print(f"cpu_s = {blocks.children_cpu() - started:.1f}")
    print("note: window_ui is the nominal 1/8 UI, not a measurement of the storage bank")
    print("note: power_mw is vdd alone over the ten transistor cycles; the reference driver is on vdd_ref")
    print("note: output cycles between feedback edges " + " ".join(str(count) for count in counts))
    write_trajectory(corner.folder / "settle.csv", errors, codes, settling_modelled)
    write_trajectory(corner.folder / "cycles.csv", steps, steps_codes, modelled)


def write_trajectory(path, errors, codes, modelled=None):
    with open(path, "w") as table:
        table.write("cycle,error_ui,code" + (",model_ui" if modelled is not None else "") + "\n")
        for cycle, (error, step) in enumerate(zip(errors, codes)):
            extra = f",{modelled[cycle]:.5f}" if modelled is not None else ""
            table.write(f"{cycle},{error:.5f},{step}{extra}\n")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"settling bench failed: {error}", file=sys.stderr)
        sys.exit(1)
