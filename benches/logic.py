#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic.py  cocotb logic bench and reset test runner
# ---------------------------------------------------------------------------
import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
import traceback
from pathlib import Path

ROOT           = Path(__file__).resolve().parent.parent
LOGIC_TESTS    = ROOT / "tests" / "logic"
RESET_SCRIPT   = ROOT / "tests" / "rtl" / "reset.sh"
DEFAULT_PARAMS = ROOT / "tests" / "cases" / "nominal_params.json"
TOPLEVEL       = "okapi_logic"
TEST_MODULE    = "test_cases"

CASES = ("cold_lock", "wake", "drift_wake", "ppm_jitter", "ssc_cold_lock", "ssc_wake",
         "ssc_track", "half_cold_lock", "half_wake", "rate_change", "half_ppm_jitter",
         "rate_write_in_lock", "band_target", "corrupt_wake", "cal_fail", "reset")

# figures each case must leave in its results file
CASE_FIGURES = {
    "cold_lock": ("cold_lock_us",),
    "wake": ("wake_lock_us",),
    "drift_wake": ("drift_wake_us",),
    "ppm_jitter": ("fa_returns", "fa_run_us", "ppm_checker_errors"),
    "ssc_cold_lock": ("ssc_cold_lock_us",),
    "ssc_wake": ("ssc_wake_lock_us",),
    "ssc_track": ("ssc_fa_returns", "ssc_run_us", "ssc_checker_errors"),
    "half_cold_lock": ("half_cold_lock_us",),
    "half_wake": ("half_wake_lock_us",),
    "rate_change": ("rate_change_us",),
    "half_ppm_jitter": ("half_fa_returns", "half_fa_run_us", "half_ppm_checker_errors"),
}


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Results files
# ---------------------------------------------------------------------------

def read_case(path, case=None):
    """A case's results file as a dict; raises ValueError when it is missing or garbled."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise ValueError(f"{path}: no results file") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    if not isinstance(record, dict):
        raise ValueError(f"{path}: not a JSON object")
    if not isinstance(record.get("passed"), bool):
        raise ValueError(f"{path}: no boolean 'passed'")
    if not isinstance(record.get("figures"), dict) or not isinstance(record.get("checks"), list):
        raise ValueError(f"{path}: 'figures' or 'checks' missing")
    if case is not None and record.get("case") != case:
        raise ValueError(f"{path}: results of {record.get('case')!r}, not {case!r}")
    if record["passed"] and not record["checks"]:
        raise ValueError(f"{path}: passed with no check")
    if record["passed"] and not all(check.get("ok") is True for check in record["checks"]):
        raise ValueError(f"{path}: passed with a failed check")
    return record


def case_figure(record, name):
    """One figure of a results record, which must be a finite number."""
    value = record["figures"].get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value \
            or value in (float("inf"), float("-inf")):
        raise ValueError(f"{record.get('case')}: figure {name} missing or not a number ({value!r})")
    return value


def case_outcome(record, results_xml_ok):
    """True when the case passed by its own rules and by cocotb's result."""
    return bool(results_xml_ok and record["passed"])


def reset_x_bits(text):
    """The N of the last `reset_x_bits = N` line; raises ValueError when there is none."""
    found = re.findall(r"^reset_x_bits\s*=\s*(\d+)\s*$", text, flags=re.MULTILINE)
    if not found:
        raise ValueError("no reset_x_bits line in the reset test's output")
    return int(found[-1])


def count_failures(outcomes):
    """Failures among {case: True | False}; None (crashed) counts as a failure."""
    return sum(1 for passed in outcomes.values() if passed is not True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# ---------------------------------------------------------------------------
# Build and cases
# ---------------------------------------------------------------------------

def rtl_sources(root=ROOT):
    listing = root / "tests" / "rtl" / "rtl_files.txt"
    names = [line.strip() for line in listing.read_text().splitlines()
             if line.strip() and not line.strip().startswith("#")]
    sources = [root / name for name in names]
    missing = [str(path) for path in sources if not path.is_file()]
    if not sources or missing:
        raise BenchError(f"RTL files missing: {', '.join(missing) or 'empty list'}")
    return sources


def make_runner(build_dir):
    from cocotb_tools.runner import get_runner

    for path in (ROOT, LOGIC_TESTS):
        if str(path) not in sys.path:
            sys.path.append(str(path))
    runner = get_runner("icarus")
    runner.build(sources=rtl_sources(), hdl_toplevel=TOPLEVEL, build_dir=build_dir,
                 build_args=["-Wall", "-Wno-timescale"], timescale=("1ns", "1ps"),
                 always=True, log_file=build_dir / "build.log")
    return runner


def crash_cause(sim_log):
    """The last exception line of a case's simulator log, as the reason it left no results."""
    try:
        lines = Path(sim_log).read_text(errors="replace").splitlines()
    except OSError:
        return f"no simulator log {sim_log}"
    pattern = re.compile(r"^\s*([A-Za-z_][\w.]*(?:Error|Exception)): (.*)$")
    causes = [m for m in map(pattern.match, lines) if m]
    if not causes:
        return f"{sim_log} names no exception"
    return f"the case raised {causes[-1].group(1)}: {causes[-1].group(2).strip()}"


def run_case(runner, name, out, env):
    """Run one cocotb case in its own simulator; True, False, or None when it crashed."""
    from cocotb_tools.check_results import get_results

    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    result_file = out / f"{name}.json"
    result_file.unlink(missing_ok=True)
    results_xml = folder / "results.xml"
    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel=TOPLEVEL,
                    test_filter=rf"^{TEST_MODULE}\.{name}$",
                    build_dir=out / "sim_build", test_dir=folder, results_xml=str(results_xml),
                    extra_env=env, log_file=folder / "sim.log", seed=1)
    except (SystemExit, Exception) as error:
        print(f"case {name}: simulator ended abnormally ({error!r})", file=sys.stderr)

    try:
        tests, failed = get_results(results_xml)
        xml_ok = tests == 1 and failed == 0
    except Exception as error:
        print(f"case {name}: {error}", file=sys.stderr)
        return None
    try:
        record = read_case(result_file, name)
    except ValueError as error:
        print(f"case {name}: {error}; {crash_cause(folder / 'sim.log')}", file=sys.stderr)
        return None
    if not xml_ok and record["passed"]:
        print(f"case {name}: cocotb failed the case after it wrote a pass", file=sys.stderr)
    for check in record["checks"]:
        if not check.get("ok"):
            print(f"case {name}: check {check.get('name')} failed at {check.get('value')!r}",
                  file=sys.stderr)
    return case_outcome(record, xml_ok)


def run_reset(out):
    """The rtl reset test; returns the X bit count, None when the test could not run."""
    if not RESET_SCRIPT.is_file():
        print(f"reset: {RESET_SCRIPT} missing", file=sys.stderr)
        return None
    log = out / "reset.log"
    result = subprocess.run(["bash", str(RESET_SCRIPT), str(out / "reset")], cwd=ROOT,
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    try:
        bits = reset_x_bits(result.stdout)
    except ValueError as error:
        print(f"reset: {error} (exit {result.returncode})", file=sys.stderr)
        return None
    if result.returncode != 0:
        print(f"reset: exit {result.returncode}", file=sys.stderr)
        return None
    return bits


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def parse_args(argv):
    parser = argparse.ArgumentParser(description="cocotb logic bench around the model")
    parser.add_argument("--params", type=Path, default=DEFAULT_PARAMS)
    parser.add_argument("--cases", default=",".join(CASES))
    parser.add_argument("--out", type=Path, default=None)
    parser.add_argument("--dead-phase-loop", action="store_true",
                        help="run with the vote gain at zero (no proportional step, no integral pump)")
    parser.add_argument("--ppm-span-us", type=float, default=None,
                        help="span of the +1000 ppm case after lock (default 2000)")
    parser.add_argument("--ssc-span-us", type=float, default=None,
                        help="span of the spread-spectrum case after lock (default 1000)")
    args = parser.parse_args(argv)
    args.cases = [name.strip() for name in args.cases.split(",") if name.strip()]
    unknown = [name for name in args.cases if name not in CASES]
    if unknown or not args.cases:
        parser.error(f"unknown cases: {', '.join(unknown) or 'none given'}")
    if args.out is None:
        args.out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    return args


def main(argv=None):
    args = parse_args(sys.argv[1:] if argv is None else argv)
    start, wall = cpu_seconds(), time.monotonic()
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    params = args.params.resolve()
    if not params.is_file():
        print(f"logic.py: parameter file {params} missing", file=sys.stderr)
        return 2

    env = {"OKAPI_LOGIC_PARAMS": str(params), "OKAPI_LOGIC_OUT": str(out),
           "OKAPI_LOGIC_DEAD_LOOP": "1" if args.dead_phase_loop else "0"}
    if args.ppm_span_us is not None:
        env["OKAPI_LOGIC_PPM_US"] = str(args.ppm_span_us)
    if args.ssc_span_us is not None:
        env["OKAPI_LOGIC_SSC_US"] = str(args.ssc_span_us)

    outcomes = {}
    bits = None
    cocotb_cases = [name for name in args.cases if name != "reset"]
    try:
        runner = make_runner(out / "sim_build") if cocotb_cases else None
    except Exception:
        traceback.print_exc()
        print("logic.py: the logic did not build", file=sys.stderr)
        return 1

    for name in cocotb_cases:
        before = cpu_seconds()
        outcomes[name] = run_case(runner, name, out, env)
        verdict = {True: "pass", False: "FAIL", None: "CRASH"}[outcomes[name]]
        print(f"case {name}: {verdict}", file=sys.stderr)
        print(f"cpu_{name}_s = {cpu_seconds() - before:.1f}")
        sys.stdout.flush()

    if "reset" in args.cases:
        before = cpu_seconds()
        bits = run_reset(out)
        outcomes["reset"] = bits == 0
        print(f"cpu_reset_s = {cpu_seconds() - before:.1f}")

    print(f"failures = {count_failures(outcomes)}")
    print(f"cases = {len(outcomes)}")
    if bits is not None:
        print(f"reset_x_bits = {bits}")
    print(f"cpu_logic_s = {cpu_seconds() - start:.1f}")
    print(f"wall_logic_s = {time.monotonic() - wall:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
