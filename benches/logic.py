import json
import os
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
VERIF = ROOT / "verif"
TOP = "prism_ctrl"


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def synthesis_cells(text, top=TOP):
    """Flip-flops and latches in the statistics that yosys prints for the top module."""
    section = text.rsplit(f"=== {top} ===", 1)
    if len(section) < 2:
        raise ValueError(f"yosys printed no statistics for {top}")
    cells = re.findall(r"^\s*(\d+)\s+(\$\S+)\s*$", section[1].split("End of script")[0], flags=re.MULTILINE)
    if not cells:
        raise ValueError(f"yosys listed no cells for {top}")
    flops = sum(int(count) for count, kind in cells if "DFF" in kind.upper())
    latches = sum(int(count) for count, kind in cells if "LATCH" in kind.upper())
    return flops, latches


def synthesize():
    script = f"read_slang {' '.join(str(path) for path in RTL)}; synth -top {TOP}; stat"
    result = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, cwd=ROOT)
    if result.returncode:
        raise RuntimeError(f"yosys failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return synthesis_cells(result.stdout)


def read_records(path):
    records = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        record = json.loads(line)
        if not isinstance(record.get("case"), str) or not isinstance(record.get("checks"), list):
            raise ValueError(f"{path}:{number}: not a case record")
        records.append(record)
    return records


def read_junit(path):
    """Test names of the simulator's results file, and those that failed or errored."""
    root = ElementTree.parse(path).getroot()
    names, failed = [], []
    for testcase in root.iter("testcase"):
        names.append(testcase.get("name"))
        if testcase.find("failure") is not None or testcase.find("error") is not None:
            failed.append(testcase.get("name"))
    return names, failed


def summarize(records, names, failed):
    """Failed checks, unknown outputs and printable lines; a test with no record is a failure."""
    if not names:
        raise ValueError("the simulator ran no test")
    if len(records) != len(names):
        raise ValueError(f"{len(names)} tests ran but {len(records)} wrote their checks")
    lines, failures, unknown = [], 0, set()
    for record in records:
        missed = [check for check in record["checks"] if not check["ok"]]
        if not record["checks"]:
            missed = [{"check": "case made no check", "detail": ""}]
        failures += len(missed)
        unknown.update(record["unknown"])
        verdict = "pass" if not missed else "MISS"
        lines.append(f"case {verdict}: {record['case']} ({len(record['checks'])} checks, {record['cycles']} cycles)")
        for check in missed:
            lines.append(f"  missed: {check['check']}: {check['detail']}".replace("=", ":"))
    failures += max(0, len(failed) - sum(1 for record in records if any(not c["ok"] for c in record["checks"])))
    return failures, len(unknown), lines


def own_verdict(failures, unknowns):
    """Exit code of a run outside signoff: the bench's own cases decide it."""
    return int(failures > 0 or unknowns > 0)


def main(strict=False):
    from cocotb_tools.runner import get_runner

    # The runner hands this path list to the simulator's Python.
    sys.path[:0] = [str(VERIF), str(ROOT)]
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    results = work / "logic_results.jsonl"
    junit = work / "logic_results.xml"
    for stale in (results, junit):
        stale.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=work / "sim", timescale=("1ns", "1fs"), always=True)
    runner.test(hdl_toplevel=TOP, test_module="test_prism_ctrl", build_dir=work / "sim", test_dir=work,
                results_xml=str(junit), seed=1,
                extra_env={"LOGIC_RESULTS": str(results)})

    if not results.exists() or not junit.exists():
        print("the logic bench wrote no results", file=sys.stderr)
        return 1
    failures, unknowns, lines = summarize(read_records(results), *read_junit(junit))

    # synthesis must infer no latch
    flops, latches = synthesize()
    lines.append(f"case {'pass' if not latches else 'MISS'}: yosys synthesis, {flops} flip-flops, {latches} latches")
    failures += latches > 0
    print("\n".join(lines))
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return own_verdict(failures, unknowns) if strict else 0


if __name__ == "__main__":
    sys.exit(main(strict="--strict" in sys.argv[1:]))
