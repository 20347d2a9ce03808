import resource
import sys

import numpy

import blocks
import kick
import measure

FREF = 375e6
PERIOD = 1 / FREF
CLOCK = PERIOD / blocks.DIVIDE
STEP = 4e-12  # under a fiftieth of the divider's 4.5 GHz clock
RELEASE = 0.3e-9
OFFSETS = (0.0, 0.0, 0.0, 5e-12, -5e-12)  # ref lead over fb in each cycle; the first cycle settles the pump
MEASURED = (1, 2)
SLOPE = (3, 4)
BEFORE = 0.5e-9  # each cycle's window opens this far ahead of its fb edge, after the last pulse has settled
MASTER = 286e-6
VRING = 0.39

# The ring is replaced by its master diode with the band DAC current near the 4.5 GHz lock
# point (band 38 at tt, as benches/pfd.sp), and by a source that holds vring at its value in
# lock (vcp rests at 0.393 V there in the pump bench at tt). Cells 0 to 15 are on.
PUMP = ["xpump up upb dn dnb vicp vring " + " ".join(["vdd"] * 16 + ["0"] * 16) + " vdd 0 chargepump",
        "Nmaster vicp vicp vdd vdd pmos_lvt l=160n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=400",
        f"imaster vicp 0 {MASTER:g}", f"vring vring 0 {VRING:g}", "Cw_vicp vicp 0 {0.15f*cscale}"]

# The storage bank's first two gate levels on up and dn, as benches/pfd.sp loads the detector;
# the latches are cleared 1 ns after each fb edge, where the replicas would have fired.
BANK = ["xhu0 up_hold_b clear up_hold vdd 0 storage_nor2", "xhu1 up up_hold up_hold_b vdd 0 storage_nor2",
        "xhd0 dn_hold_b clear dn_hold vdd 0 storage_nor2", "xhd1 dn dn_hold dn_hold_b vdd 0 storage_nor2",
        "xupb up_hold bank_upb vdd 0 storage_inv", "xdnb dn_hold bank_dnb vdd 0 storage_inv",
        "xwu0 bank_upb upw vwin vdd 0 storage_drive_low", "xwu1 up_hold upw_b vwin vdd 0 storage_drive_low",
        "xwd0 bank_dnb dnw vwin vdd 0 storage_drive_low", "xwd1 dn_hold dnw_b vwin vdd 0 storage_drive_low",
        f"vwin vwin 0 {VRING:g}"]
BANK_NETS = ("up_hold", "up_hold_b", "dn_hold", "dn_hold_b", "bank_upb", "bank_dnb", "upw", "upw_b", "dnw", "dnw_b")
WAVES = ["v(ref)", "v(fb)", "v(xpump.vcp)", "i(vring)"]


# DECK

def deck(corner, name, reference, loaded, stop, clear=None):
    """The divider on its clock, the detector on both inputs and, when loaded, the pump and the bank's inputs."""
    lines = [blocks.preamble(corner, "* prism-lanes pump charge at zero error"),
             "vdd vdd 0 {vdd}", *blocks.driver_supply("vdd_drive"), "ven en 0 {vdd}",
             f"vclock_source clock_source 0 pulse({{vdd}} 0 0 20p 20p {CLOCK / 2 - 20e-12:.6g} {CLOCK:.6g})",
             "xclock_driver 0 vdd_drive clock_source clk INVx4_ASAP7_75t_L",
             f"vrst rst 0 pwl(0 {{vdd}} {RELEASE:.6g} {{vdd}} {RELEASE + 20e-12:.6g} 0)",
             "xdiv clk rst fb div4 vdd 0 divider", "Cdiv4 div4 0 {2f*cscale}",
             f"vref_source ref_source 0 {kick.edge_pwl(reference)}",
             "xref_driver 0 vdd_drive ref_source ref INVx4_ASAP7_75t_L",
             "xpfd ref fb en up upb dn dnb vdd 0 pfd",
             *[f"Cw_{net} {net} 0 {{0.15f*cscale}}" for net in ("clk", "rst", "ref", "fb", "up", "upb", "dn", "dnb")]]
    waves = ["v(ref)", "v(fb)"]
    if loaded:
        points = ["0 0"]
        for at in clear:
            points += [f"{at:.7g} 0", f"{at + 20e-12:.7g} {{vdd}}", f"{at + 220e-12:.7g} {{vdd}}", f"{at + 240e-12:.7g} 0"]
        lines += PUMP + BANK + [f"vclear clear 0 pwl({' '.join(points)})"]
        lines += [f"Cw_{net} {net} 0 {{0.15f*cscale}}" for net in BANK_NETS]
        waves = WAVES
    lines += [kick.PFD_RESET, ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"save {' '.join(waves)}", f"tran {STEP:.3g} {stop:.7g} 0 {STEP:.3g}", f"wrdata {name}.txt {' '.join(waves)}",
              f"echo {blocks.DONE}", ".endc", ".end", ""]
    return "\n".join(lines), waves


def run(corner, name, reference, loaded, stop, clear=None):
    text, waves = deck(corner, name, reference, loaded, stop, clear)
    text, _ = blocks.warm_seeded(text, corner, name)
    blocks.run_spice(text, corner.folder, name, needed=stop - 0.1e-9)
    found = measure.read_wrdata(corner.folder / f"{name}.txt", waves)
    if found["time"][-1] < stop * 0.999:
        raise RuntimeError(f"{name}: the transient stopped at {found['time'][-1]:.4g} s")
    return found


# MEASUREMENT

def cycle_charges(time, current, vcp, bounds, capacitance):
    """Net charge that the pump delivers in each window between consecutive bounds, in coulombs.

    current is the current from Rh into the held vring, positive when the pump pushes charge up;
    the change of Cp's charge over the window is added, so a window need not close in steady state.
    """
    time, current, vcp = (numpy.asarray(values, dtype=float) for values in (time, current, vcp))
    if not (time.size == current.size == vcp.size) or time.size < 2 or numpy.any(numpy.diff(time) <= 0):
        raise ValueError("the waves need one rising time axis and a value at every time")
    if not (numpy.all(numpy.isfinite(current)) and numpy.all(numpy.isfinite(vcp))):
        raise ValueError("a wave is not finite")
    bounds = numpy.asarray(bounds, dtype=float)
    if bounds.size < 2 or numpy.any(numpy.diff(bounds) <= 0) or bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise ValueError("the windows must rise and lie within the run")
    grid = numpy.union1d(time, bounds)
    flow = numpy.interp(grid, time, current)
    total = numpy.concatenate([[0.0], numpy.cumsum(0.5 * (flow[1:] + flow[:-1]) * numpy.diff(grid))])
    through = numpy.diff(numpy.interp(bounds, grid, total))
    stored = capacitance * numpy.diff(numpy.interp(bounds, time, vcp))
    return through + stored


def zero_error_charge(errors, charges, measured, slope):
    """Net charge at zero error and the pump current, from cycles near zero error and two cycles either side.

    errors: lead of ref over fb at the pins in each cycle (s); charges: net charge of each cycle (C).
    The mean of the measured cycles is moved to zero error along the slope of the two slope cycles.
    """
    errors, charges = numpy.asarray(errors, dtype=float), numpy.asarray(charges, dtype=float)
    if errors.shape != charges.shape or not numpy.all(numpy.isfinite(errors)) or not numpy.all(numpy.isfinite(charges)):
        raise ValueError("one finite error and charge for each cycle")
    if max(*measured, *slope) >= errors.size:
        raise ValueError(f"{errors.size} cycles, too few for the cycles named")
    high, low = slope
    if errors[high] == errors[low]:
        raise ValueError("the slope cycles have equal errors")
    current = (charges[high] - charges[low]) / (errors[high] - errors[low])
    if not current > 0:
        raise ValueError(f"the pump's charge falls with ref lead ({current:.3g} A)")
    picked = list(measured)
    return float(numpy.mean(charges[picked]) - current * numpy.mean(errors[picked])), float(current)


def paired_errors(reference_edges, feedback_edges, count):
    """Lead of ref over fb for the first count fb edges, each paired with the nearest ref edge."""
    reference_edges, feedback_edges = numpy.asarray(reference_edges), numpy.asarray(feedback_edges)
    if feedback_edges.size < count or reference_edges.size < count:
        raise ValueError(f"{reference_edges.size} ref and {feedback_edges.size} fb edges, need {count} of each")
    errors = []
    for edge in feedback_edges[:count]:
        nearest = reference_edges[numpy.argmin(numpy.abs(reference_edges - edge))]
        if abs(nearest - edge) > 0.25 * PERIOD:
            raise ValueError(f"no ref edge near the fb edge at {edge:.4g} s")
        errors.append(float(edge - nearest))
    return numpy.array(errors)


# BENCH

def main():
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    corner = blocks.corner_from_environment()
    capacitance = blocks.element_value(next(line.split()[3] for line in blocks.subckt_lines(corner.netlist.read_text(), "chargepump")
                                            if line.split()[:1] and line.split()[0].lower() == "cp"),
                                       {"rscale": 1.0, "cscale": blocks.corner_scales()[1]})

    # fb's edges and the ref driver's delay, with the detector alone on both inputs
    guess = [RELEASE + (cycle + 0.5) * PERIOD for cycle in range(2)]
    found = run(corner, "charge_edges", guess, False, RELEASE + 2.8 * PERIOD)
    level = corner.vdd / 2
    feedback = measure.crossings(found["time"], found["v(fb)"], level)
    reference = measure.crossings(found["time"], found["v(ref)"], level)
    if feedback.size < 1 or reference.size < 2:
        raise RuntimeError("the divider or the ref driver gave no edge")
    delay = float(numpy.mean(reference[:2] - numpy.array(guess) - 10e-12))
    first = float(feedback[0])

    # the pump's charge over whole reference cycles
    edges = [first + cycle * PERIOD for cycle in range(len(OFFSETS))]
    sources = [edge - offset - delay - 10e-12 for edge, offset in zip(edges, OFFSETS)]
    stop = edges[-1] + PERIOD - BEFORE + 0.1e-9
    found = run(corner, "charge", sources, True, stop, [edge + 1e-9 for edge in edges])
    feedback = measure.crossings(found["time"], found["v(fb)"], level)
    reference = measure.crossings(found["time"], found["v(ref)"], level)
    errors = paired_errors(reference, feedback, len(OFFSETS))
    bounds = [edge - BEFORE for edge in feedback[:len(OFFSETS)]] + [feedback[len(OFFSETS) - 1] + PERIOD - BEFORE]
    charges = cycle_charges(found["time"], found["i(vring)"], found["v(xpump.vcp)"], bounds, capacitance)
    net, current = zero_error_charge(errors, charges, MEASURED, SLOPE)
    for cycle, (error, charge) in enumerate(zip(errors, charges)):
        print(f"note: cycle {cycle}: ref lead {error * 1e12:.3f} ps, charge {charge * 1e15:.4f} fC")
    print(f"net_fc = {net * 1e15:.4f}")
    print(f"first_cycle_fc = {charges[0] * 1e15:.4f}")
    print(f"err_ps = {numpy.mean(errors[list(MEASURED)]) * 1e12:.3f}")
    print(f"icp_ua = {current * 1e6:.2f}")
    print(f"null_ps = {-net / current * 1e12:.2f}")
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {end.ru_utime - start.ru_utime + end.ru_stime - start.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"charge bench failed: {error}", file=sys.stderr)
        sys.exit(1)
