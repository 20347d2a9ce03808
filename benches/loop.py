import sys

import numpy

import blocks
import measure

CYCLES = 48
LAST = 16
START_ERROR_UI = 0.5
DRIVER = "INVx4_ASAP7_75t_L"
MAX_STEP = 4e-12
RUN_MINUTES = 75


def storage_state(code):
    """.ic lines that start the storage bank at a code: output, master and inverted slave of every cell."""
    lines = []
    for cell in range(blocks.CODES):
        high, low = ("vdd", "0") if cell < code else ("0", "vdd")
        lines.append(f".ic v(xdut.s{cell})={{{high}}} v(xdut.xstore.x{cell}.m)={{{high}}} v(xdut.xstore.x{cell}.sb)={{{low}}}")
    return lines


def loop_deck(corner, band, code, fref, reference_delay, loop_enable, stop, step, name):
    period = 1 / fref
    lines = [blocks.preamble(corner, "* prism-lanes closed loop"), f'.include "{blocks.TOP}"',
             "vdd vdd 0 {vdd}", "vdd_ref vdd_ref 0 {vdd}",
             f"vref_source ref_source 0 pulse({{vdd}} 0 {reference_delay:.6g} 20p 20p {period / 2 - 20e-12:.6g} {period:.6g})",
             f"xdriver 0 vdd_ref ref_source ref {DRIVER}",
             "vbias_en bias_en 0 {vdd}", "vbias_fast bias_fast 0 0", f"vloop_en loop_en 0 pwl(0 0 {loop_enable:.6g} 0 {loop_enable + 20e-12:.6g} {{vdd}})",
             "vpreset preset 0 0", "vrst rst 0 pwl(0 {vdd} 300p {vdd} 320p 0)"]
    lines += [f"vb{bit} b{bit} 0 {{vdd*{(band >> bit) & 1}}}" for bit in range(6)]
    lanes = " ".join(f"lane{phase}" for phase in range(8))
    lines += [f"xdut ref bias_en bias_fast loop_en preset rst b0 b1 b2 b3 b4 b5 {lanes} div4 stup stdn top bottom vdd 0 prism_lanes"]
    lines += [f"C{net} {net} 0 {{2f*cscale}}" for net in ("div4", "stup", "stdn", "top", "bottom")]
    lines += [".ic v(xdut.p0)=0 v(xdut.p4)={vdd/2}", *storage_state(code)]
    code_sum = " + ".join(f"v(xdut.s{cell})" for cell in range(blocks.CODES))
    lines += [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
              f"let code = ({code_sum}) / {corner.vdd}",
              f"wrdata {name}.txt v(ref) v(xdut.fb) i(vdd) code",
              "let points = length(time)", "echo POINTS $&points", f"echo {blocks.DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


def run_loop(corner, band, code, fref, reference_delay, loop_enable, stop, name):
    fout = blocks.DIVIDE * fref
    # Steps of Tout/50, and never over 4 ps: at 6.7 ps the whole deck stalled ("timestep too small").
    deck = loop_deck(corner, band, code, fref, reference_delay, loop_enable, stop, min(1 / fout / 50, MAX_STEP), name)
    output, cpu = blocks.run_spice(deck, corner.folder, name, minutes=RUN_MINUTES, needed=stop - 0.1e-9)
    waves = measure.read_wrdata(corner.folder / f"{name}.txt", ["v(ref)", "v(xdut.fb)", "i(vdd)", "code"])
    if waves["time"][-1] < stop - 0.1e-9:
        raise RuntimeError(f"{name}: the transient stopped at {waves['time'][-1]:.4g} s of {stop:.4g} s")
    return waves, cpu, deck, output


def main():
    corner = blocks.corner_from_environment()
    if corner.fref is None:
        raise RuntimeError("SIGNOFF_FREF is unset: the loop bench runs at a row's reference frequency")
    fref, half = corner.fref, corner.vdd / 2
    fout = blocks.DIVIDE * fref
    band, code, cpu_tuning = blocks.choose_band_code(corner, fout)

    # Open-loop run: where the divider's edges fall, and the reference driver's delay.
    first_delay = 1e-9
    align_stop = first_delay + 0.5e-9 + 1.5 / fref
    waves, cpu_align, _, _ = run_loop(corner, band, code, fref, first_delay, align_stop + 1e-9, align_stop, "align")
    feedback = measure.crossings(waves["time"], waves["v(xdut.fb)"], half)
    reference = measure.crossings(waves["time"], waves["v(ref)"], half)
    if len(feedback) < 2 or not len(reference):
        raise RuntimeError("the open-loop run gave fewer than two divider edges")
    driver = reference[0] - first_delay
    first_reference = feedback[1] - START_ERROR_UI / fout
    stop = first_reference + (CYCLES + 0.3) / fref

    # Closed loop
    waves, cpu_loop, deck, output = run_loop(corner, band, code, fref, first_reference - driver,
                                             feedback[0] + 100e-12, stop, "loop")
    time = waves["time"]
    reference = measure.crossings(time, waves["v(ref)"], half)
    reference = reference[reference >= first_reference - 0.25 / fref][:CYCLES]
    if len(reference) < CYCLES:
        raise RuntimeError(f"only {len(reference)} reference edges in the closed-loop run")
    errors = measure.phase_errors_ui(reference, measure.crossings(time, waves["v(xdut.fb)"], half), fout)
    if len(errors) < CYCLES:
        raise RuntimeError(f"only {len(errors)} of {CYCLES} reference edges found a divider edge")
    codes = numpy.rint(numpy.interp(reference, time, waves["code"])).astype(int)
    window = (reference[-LAST] - 0.5 / fref, reference[-1] + 0.5 / fref)
    transistors = blocks.transistor_count(corner.netlist.read_text() + "\n" + blocks.TOP.read_text(), deck)

    print(f"band = {band}")
    print(f"start_code = {code}")
    print(f"start_error_ui = {errors[0]:.4f}")
    print(f"lock_error_ui = {measure.lock_error_ui(errors, LAST):.4f}")
    print(f"static_error_ui = {float(numpy.mean(errors[-LAST:])):.4f}")
    print(f"final_code = {codes[-1]}")
    print(f"steps_last16 = {measure.steps_in_window(codes, LAST)}")
    print(f"power_mw = {measure.average_power(time, waves['i(vdd)'], corner.vdd, *window) * 1e3:.4f}")
    print(f"transistors = {transistors}")
    print(f"cpu_s = {cpu_tuning + cpu_align + cpu_loop:.1f}")
    print(f"loop_cpu_s = {cpu_loop:.1f}")
    with open(corner.folder / "errors.csv", "w") as trajectory:
        trajectory.write("cycle,time_s,error_ui,code\n")
        for cycle, (at, error, step) in enumerate(zip(reference, errors, codes)):
            trajectory.write(f"{cycle},{at:.6e},{error:.5f},{step}\n")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
