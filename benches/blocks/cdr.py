#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cdr.py  logic around the model on one corner's figures
# ---------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import logic  # noqa: E402

RUNNER = ROOT / "benches" / "logic.py"
CDR_CASES = ("cold_lock", "wake", "drift_wake", "ppm_jitter", "ssc_cold_lock", "ssc_wake",
             "ssc_track", "half_cold_lock", "half_wake", "rate_change", "half_ppm_jitter")

# figure: (case, name in the case's results)
FIGURES = {
    "cold_lock_us":       ("cold_lock", "cold_lock_us"),
    "cold_lock_dither_uipp": ("cold_lock", "cold_lock_dither_uipp"),
    "wake_lock_us":       ("wake", "wake_lock_us"),
    "drift_wake_us":      ("drift_wake", "drift_wake_us"),
    "fa_returns":         ("ppm_jitter", "fa_returns"),
    "fa_run_us":          ("ppm_jitter", "fa_run_us"),
    "ppm_checker_errors": ("ppm_jitter", "ppm_checker_errors"),
    "ssc_cold_lock_us":   ("ssc_cold_lock", "ssc_cold_lock_us"),
    "ssc_wake_lock_us":   ("ssc_wake", "ssc_wake_lock_us"),
    "ssc_fa_returns":     ("ssc_track", "ssc_fa_returns"),
    "ssc_run_us":         ("ssc_track", "ssc_run_us"),
    "ssc_checker_errors": ("ssc_track", "ssc_checker_errors"),
    "ssc_count_diff_low": ("ssc_track", "ssc_count_diff_low"),
    "half_cold_lock_us":  ("half_cold_lock", "half_cold_lock_us"),
    "half_wake_lock_us":  ("half_wake", "half_wake_lock_us"),
    "rate_change_us":     ("rate_change", "rate_change_us"),
    "half_fa_returns":    ("half_ppm_jitter", "half_fa_returns"),
    "half_fa_run_us":     ("half_ppm_jitter", "half_fa_run_us"),
    "half_ppm_checker_errors": ("half_ppm_jitter", "half_ppm_checker_errors"),
    "half_dither_uipp":   ("half_cold_lock", "half_dither_uipp"),
    "half_phase_error_peak_ui": ("half_ppm_jitter", "half_phase_error_peak_ui"),
    "half_rj_rms_ps":     ("half_cold_lock", "half_rj_rms_ps"),
    "half_noise_mv_rms":  ("half_cold_lock", "half_noise_mv_rms"),
    "half_mux_delay_ps":  ("half_cold_lock", "half_mux_delay_ps"),
    "half_mux_delay_estimated": ("half_cold_lock", "half_mux_delay_estimated"),
}


class CdrError(RuntimeError):
    pass


def corner_name(corner):
    return getattr(corner, "name", None) or str(corner)


def workdir_for(corner, workdir=None):
    if workdir is not None:
        return Path(workdir)
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build")
    return base / "cdr" / corner_name(corner)


def run_logic(params, cases, out, extra=()):
    """Run benches/logic.py on `params` (a Params or a parameter file) for `cases`."""
    from okapi import spice

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    if isinstance(params, (str, Path)):
        params_file = Path(params)
    else:
        params_file = params.save(out / "params.json")
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), env.get("PYTHONPATH")]))
    command = [sys.executable, str(RUNNER), "--params", str(params_file),
               "--cases", ",".join(cases), "--out", str(out), *extra]
    log = out / "runner.log"
    code = spice.run_command(command, ROOT, log, env)
    if code != 0:
        raise CdrError(f"logic bench did not run (exit {code}), see {log}")
    return log.read_text()


def run_cases(params, cases, out):
    """Each case in a logic bench of its own, all at once; returns the folder of each case."""
    from okapi import spice

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    params_file = params if isinstance(params, (str, Path)) else params.save(out / "params.json")
    folders = {case: out / case for case in cases}
    spice.parallel([lambda case=case: run_logic(params_file, (case,), folders[case])
                    for case in cases])
    return folders


def collect(out, figures=FIGURES):
    """The CDR figures from the cases' results files; raises when one is missing.

    out is one folder that holds every case's results, or a mapping of case to its folder."""
    values = {}
    records = {}
    for name, (case, key) in figures.items():
        if case not in records:
            folder = out[case] if isinstance(out, dict) else out
            try:
                records[case] = logic.read_case(Path(folder) / f"{case}.json", case)
            except ValueError as error:
                cause = logic.crash_cause(Path(folder) / case / "sim.log")
                raise CdrError(f"{error} ({cause})") from None
        try:
            values[name] = logic.case_figure(records[case], key)
        except ValueError as error:
            raise CdrError(f"{error} (case {'passed' if records[case]['passed'] else 'failed'})") \
                from None
    return values


def measure(corner, params, workdir=None):
    """Cold lock, wake, drift wake, +1000 ppm and spread-spectrum figures of the logic on this
    corner's model."""
    out = workdir_for(corner, workdir) / "logic"
    return collect(run_cases(params, CDR_CASES, out))


def lock_state(corner, params, workdir=None, half_rate=False):
    """Band and vctrl at ready after a cold lock, and the mean sampling phase of the settled
    loop at the end of the quiet span after ready; at half rate the phase is in its 1 ns UI."""
    case = "half_cold_lock" if half_rate else "cold_lock"
    out = workdir_for(corner, workdir) / ("lock_state_half" if half_rate else "lock_state")
    run_logic(params, (case,), out)
    try:
        record = logic.read_case(out / f"{case}.json", case)
        state = {"band": int(logic.case_figure(record, "lock_band")),
                 "vctrl": float(logic.case_figure(record, "lock_vctrl_v")),
                 "phase_ui": float(logic.case_figure(record, "lock_settled_phase_ui")),
                 "settled_vctrl": float(logic.case_figure(record, "lock_settled_vctrl_v")),
                 "ready_phase_ui": float(logic.case_figure(record, "lock_phase_ui")),
                 "phase_last_ui": float(logic.case_figure(record, "lock_phase_last_ui"))}
    except ValueError as error:
        raise CdrError(str(error)) from None
    if not 0 <= state["band"] < 16:
        raise CdrError(f"band {state['band']} at ready is not a band")
    return state


# ---------------------------------------------------------------------------
# Parameter file of one corner
# ---------------------------------------------------------------------------

def generator_command(path, corner):
    try:
        shown = Path(path).resolve().relative_to(ROOT)
    except ValueError:
        shown = Path(path)
    return f"python3 benches/blocks/cdr.py --write-params {shown} --corner {corner}"


def read_figures(path):
    """Block figures from a blocks log: every `name = number` line, the last one winning."""
    import re

    figures = {}
    for line in Path(path).read_text().splitlines():
        found = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*) = (\S+)", line.strip())
        if found and not found.group(1).startswith("cpu_"):
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                continue
    if not figures:
        raise CdrError(f"{path} holds no block figure")
    return figures


def static_phase_loop(figures):
    """Phase-loop figures from the static vote steps of the VCO bench, no random-vote offset."""
    for name in ("vco_prop_step_pct", "vco_dn_step_pct", "bbpd_latency_ui", "vco_f_confirm_mhz"):
        if name not in figures:
            raise CdrError(f"block figure {name} is missing")
    return {"latency_ui": figures["bbpd_latency_ui"],
            "up_step": figures["vco_prop_step_pct"] / 100,
            "dn_step": figures["vco_dn_step_pct"] / 100,
            "random_offset": 0.0,
            "f0": 1e6 * figures["vco_f_confirm_mhz"]}


def corner_params(corner, figures=None, static_loop=False):
    """Block figures, VCO table, step responses and phase-loop run of one corner, as the blocks
    bench takes them; returns the Params and notes of what stood in for a missing run."""
    import importlib

    from benches import okapi_bench
    from model.params import Params

    notes = []
    vco = importlib.import_module("benches.blocks.vco")
    ring = vco.Bench(corner)
    table = vco.VcoTable(corner, bench=ring)
    if figures is None:
        figures, loop, steps, _, failures = okapi_bench.measure_blocks(corner, ring, table)
        if failures:
            raise CdrError("block benches failed: " + ", ".join(failures))
    else:
        steps = importlib.import_module("benches.blocks.pulse").measure(corner)
        loop = None
    if static_loop:
        loop = static_phase_loop(figures)
        notes.append("phase loop from the static vote steps (vco_prop_step_pct, vco_dn_step_pct), "
                     "bbpd_latency_ui, no random-vote offset and f0 from vco_f_confirm_mhz, "
                     "because benches/blocks/phase_loop.py raised at this corner")
    elif loop is None:
        if "bbpd_latency_ui" not in figures:
            raise CdrError("block figure bbpd_latency_ui is missing, and the phase loop needs it")
        phase_loop = importlib.import_module("benches.blocks.phase_loop")
        loop = phase_loop.measure(corner, int(figures["vco_band"]), float(figures["vco_vctrl_500"]),
                                  figures["bbpd_latency_ui"],
                                  step_guess=okapi_bench.step_guess(figures))
        okapi_bench.show(phase_loop.figures(loop))
    params = Params.from_blocks(figures, table, steps, loop)
    okapi_bench.show(table.figures())
    return params, notes


def write_params(path, corner, workdir=None, figures_log=None, static_loop=False):
    """Measure the blocks at `corner` as the blocks bench does and save the model's parameters."""
    import json

    from okapi import spice

    workdir = Path(workdir or ROOT / "build" / "cocotb" / "params" / corner)
    figures = read_figures(figures_log) if figures_log else None
    params, notes = corner_params(spice.corner_from_env(workdir=workdir, corner=corner),
                                  figures, static_loop)
    if figures_log:
        notes.insert(0, f"block figures read from {figures_log}, a log of the block benches "
                        "at this corner")

    record = params.to_dict()
    record["generated"] = (f"generated file, not edited by hand: hand run at {corner} of the "
                           "block benches, VCO table, step responses and phase loop"
                           + "".join(f"; {note}" for note in notes))
    command = generator_command(path, corner)
    if figures_log:
        command += f" --figures {figures_log}"
    if static_loop:
        command += " --static-phase-loop"
    record["generated_by"] = command
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="model parameters of one corner for the logic bench")
    parser.add_argument("--write-params", type=Path, required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workdir", type=Path, default=None)
    parser.add_argument("--figures", type=Path, default=None,
                        help="log of the block benches at this corner to take the figures from")
    parser.add_argument("--static-phase-loop", action="store_true",
                        help="take the vote steps from the VCO bench instead of the phase-loop run")
    args = parser.parse_args(argv)
    path = write_params(args.write_params, args.corner, args.workdir, args.figures,
                        args.static_phase_loop)
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
