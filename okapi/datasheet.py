# ---------------------------------------------------------------------------
# datasheet.py  results tables of the datasheet from a sign-off run
# ---------------------------------------------------------------------------
"""python3 -m okapi.datasheet RUN COMMIT [SHEET]

RUN is the sign-off run's folder (build/signoff/okapi), COMMIT the commit that it ran on.
"""
import csv
import re
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ff_cold")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
BEGIN = ".. begin table {name}"
END = ".. end table {name}"


class SheetError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------
# label, figure, format, goal; a format of "sign" keeps the sign of a step

LANE = [
    ("bit errors in 127 bits", "bit_errors", "{:.0f}", "0"),
    ("eye height (mVppd)", "eye_height_mv", "{:.0f}", "80 at ss_hot, VCO extracted"),
    ("eye width (UI)", "eye_width_ui", "{:.3f}", "0.55 at ss_hot, VCO extracted"),
    ("sampling margin (UI)", "sampling_margin_ui", "{:.3f}", ""),
    ("phase error at bit 32 (UI)", "phase_error_bit32_ui", "{:+.3f}", ""),
    ("dither (UIpp)", "dither_uipp", "{:.3f}", ""),
    ("lock point, mean over the checked bits (UI)", "lock_point_ui", "{:+.3f}", ""),
    ("walk from the start phase (UI)", "walk_ui", "{:+.3f}", "under 0.05"),
    ("mean frequency, bits 0 to 31 (ppm)", "freq_error_bits0_31_ppm", "{:+.0f}", ""),
    ("mean frequency, first eight ph0 periods (ppm)", "first_periods_ppm", "{:+.0f}", "±1000"),
    ("move of C1 over the transient (mV)", "c1_move_mv", "{:+.2f}", "±1"),
    ("energy (pJ/bit)", "energy_pj_per_bit", "{:.2f}", "12 at tt"),
    ("model eye height (mVppd)", "model_eye_height_mv", "{:.0f}", ""),
    ("model sampling margin (UI)", "model_sampling_margin_ui", "{:.3f}", ""),
    ("model eye error (%)", "model_eye_error_pct", "{:.1f}", "20"),
    ("model margin error (%)", "model_margin_error_pct", "{:.1f}", "20"),
    ("model lock point (UI)", "model_lock_point_ui", "{:+.3f}", ""),
    ("model lock point less the lane's (UI)", "model_lock_point_error_ui", "{:+.3f}", "within 0.03"),
    ("AMI eye height against the lane (%)", "ami_lane_eye_error_pct", "{:.1f}", ""),
    ("AMI sampling margin against the lane (%)", "ami_lane_margin_error_pct", "{:.1f}", ""),
    ("start band", "start_band", "{:.0f}", ""),
    ("start vctrl (V)", "start_vctrl_v", "{:.3f}", ""),
    ("start phase from the model (UI)", "start_phase_ui", "{:+.3f}", ""),
]

TRAINING = [
    ("cold lock (µs)", "cold_lock_us", "{:.2f}", "150"),
    ("wake (µs)", "wake_lock_us", "{:.2f}", "25"),
    ("wake after a temperature drift (µs)", "drift_wake_us", "{:.2f}", "25"),
    ("returns to acquisition, +1000 ppm", "fa_returns", "{:.0f}", "0"),
    ("time after lock, +1000 ppm (µs)", "fa_run_us", "{:.1f}", "2000"),
    ("checker errors, +1000 ppm", "ppm_checker_errors", "{:.0f}", "0"),
    ("cold lock, spread data (µs)", "ssc_cold_lock_us", "{:.2f}", "150"),
    ("wake, spread data (µs)", "ssc_wake_lock_us", "{:.2f}", "25"),
    ("returns to acquisition, spread", "ssc_fa_returns", "{:.0f}", "0"),
    ("time after lock, spread (µs)", "ssc_run_us", "{:.1f}", "1000"),
    ("checker errors, spread", "ssc_checker_errors", "{:.0f}", "0"),
    ("lowest window count, spread", "ssc_count_diff_low", "{:+.0f}", "above −10"),
]

BLOCKS = [
    ("termination (Ω per side)", "term_ohm_p", "{:.1f}", "50 ±10 %"),
    ("pad capacitance (fF)", "pad_cap_ff", "{:.0f}", "200"),
    ("CTLE peak (GHz)", "ctle_peak_ghz", "{:.2f}", "1.0 ±20 %"),
    ("CTLE peaking (dB)", "ctle_peaking_db", "{:.1f}", "4 to 6"),
    ("CTLE 1 dB compression (mVppd)", "ctle_p1db_mvppd", "{:.0f}", "1140"),
    ("CTLE power (mW)", "ctle_power_mw", "{:.2f}", "3.0"),
    ("vcm (V)", "vcm_v", "{:.2f}", "0.75 to 0.85"),
    ("vc_mid (V)", "vc_mid_v", "{:.2f}", "0.60"),
    ("slicer aperture (ps)", "slicer_aperture_ps", "{:.0f}", ""),
    ("slicer clk-to-q, 20 mV (ps)", "slicer_tcq_20mv_ps", "{:.0f}", "250"),
    ("VCO band", "vco_band", "{:.0f}", ""),
    ("VCO band position", "vco_band_position", "{:.2f}", "0.25 to 0.75 (limit)"),
    ("VCO fine range (± %)", "vco_fine_range_pct", "{:.1f}", "10"),
    ("Kvco at 0.6 V (MHz/V)", "vco_kvco_mhz_per_v", "{:.0f}", "200"),
    ("Kvco ratio over 11 points", "vco_kvco_ratio", "{:.2f}", "2"),
    ("largest band step (%)", "vco_band_step_pct", "{:.1f}", "6.5"),
    ("full up vote, static (%)", "vco_prop_step_pct", "{:+.2f}", "+0.75"),
    ("full dn vote, static (%)", "vco_dn_step_pct", "{:+.2f}", "−0.75"),
    ("drift −40 to 105 °C (%)", "vco_drift_pct", "{:.2f}", "5"),
    ("VCO start from idle (ns)", "vco_start_ns", "{:.0f}", "1000"),
    ("VCO power (mW)", "vco_power_mw", "{:.2f}", "2.5"),
    ("clkbuf delay (ps)", "clkbuf_delay_ps", "{:.0f}", ""),
    ("clkbuf edge, 20 to 80 % (ps)", "clkbuf_edge_ps", "{:.0f}", "40 to 60"),
    ("phase skew (ps)", "phase_skew_ps", "{:.1f}", ""),
    ("full up vote, phase loop (%)", "pl_up_step_pct", "{:+.2f}", ""),
    ("full dn vote, phase loop (%)", "pl_dn_step_pct", "{:+.2f}", ""),
    ("half-difference of the two (%)", "pl_vote_step_pct", "{:.2f}", "0.75"),
    ("term common to both (%)", "pl_common_pct", "{:+.3f}", ""),
    ("up settle in span (%)", "pl_up_settle_pct", "{:.0f}", ""),
    ("dn settle in span (%)", "pl_dn_settle_pct", "{:.0f}", ""),
    ("random-vote offset (ppm)", "pl_random_offset_ppm", "{:+.0f}", ""),
    ("fitted term per up vote (%)", "pl_vote_up_pct", "{:+.3f}", ""),
    ("fitted term per dn vote (%)", "pl_vote_dn_pct", "{:+.3f}", ""),
    ("fitted term per vote change (ppm)", "pl_vote_change_ppm", "{:+.0f}", ""),
    ("replay of the up segment (%)", "phase_loop_replay_up_pct", "{:.2f}", "5"),
    ("replay of the dn segment (%)", "phase_loop_replay_dn_pct", "{:.2f}", "5"),
    ("replay of the random segment (%)", "phase_loop_replay_random_pct", "{:.2f}", "5"),
    ("edge sample to half the step (UI)", "pl_latency_ui", "{:.1f}", "9"),
    ("wrong bbpd votes", "bbpd_wrong_votes", "{:.0f}", "0"),
    ("bbpd vote latency, mean (UI)", "bbpd_latency_ui", "{:.1f}", "5"),
    ("pfd reset pulse (ps)", "pfd_reset_ps", "{:.0f}", ""),
    ("pfd start slip (cycles)", "pfd_start_slip_cycles", "{:.2f}", "under 1.5"),
    ("loop filter R (kΩ)", "lf_r_kohm", "{:.2f}", ""),
    ("loop filter C1 (pF)", "lf_c1_pf", "{:.1f}", "about 20"),
    ("pump Ipfd up (µA)", "cp_ipfd_up_ua", "{:.0f}", "100"),
    ("pump Ibb per slice (µA)", "cp_ibb_up_ua", "{:.2f}", "1"),
    ("pump up/down mismatch (%)", "cp_mismatch_pct", "{:.1f}", "5"),
    ("PLL bandwidth (MHz)", "pll_bw_mhz", "{:.2f}", "at most 6"),
    ("PLL damping", "pll_damping", "{:.2f}", "at least 0.7"),
]

AMI = [
    ("AMI eye height (mVppd)", "ami_eye_height_mv", "{:.0f}", ""),
    ("model eye height (mVppd)", "ami_model_eye_height_mv", "{:.0f}", ""),
    ("eye height error (%)", "ami_eye_error_pct", "{:.2f}", "20"),
    ("AMI sampling margin (UI)", "ami_sampling_margin_ui", "{:.3f}", ""),
    ("model sampling margin (UI)", "ami_model_sampling_margin_ui", "{:.3f}", ""),
    ("sampling margin error (%)", "ami_margin_error_pct", "{:.1f}", "20"),
    ("CTLE fit, zero (GHz)", "ami_ctle_zero_ghz", "{:.2f}", ""),
    ("CTLE fit, first pole (GHz)", "ami_ctle_pole1_ghz", "{:.2f}", ""),
    ("CTLE fit, second pole (GHz)", "ami_ctle_pole2_ghz", "{:.2f}", ""),
    ("CTLE fit, rms residue (mV)", "ami_fit_rms_mv", "{:.2f}", ""),
]

JTOL = [
    ("tolerance at 10 MHz (UIpp)", "jtol_10mhz_uipp", "{:.3f}", "0.3, stretch"),
    ("random jitter assumed (ps rms)", "jtol_rj_rms_ps", "{:.1f}", ""),
    ("voltage noise assumed (mV rms)", "jtol_noise_mv_rms", "{:.1f}", ""),
    ("settling bits a trial", "jtol_settle_bits", "{:.0f}", ""),
    ("bits checked a trial", "jtol_bits_per_trial", "{:.0f}", ""),
    ("trials of the search", "jtol_trials", "{:.0f}", ""),
]

HALF = [
    ("cold lock (µs)", "half_cold_lock_us", "{:.2f}", "150"),
    ("wake (µs)", "half_wake_lock_us", "{:.2f}", "25"),
    ("rate change through idle, worse direction (µs)", "rate_change_us", "{:.2f}", "25"),
    ("returns to acquisition, +1000 ppm", "half_fa_returns", "{:.0f}", "0"),
    ("time after lock, +1000 ppm (µs)", "half_fa_run_us", "{:.1f}", "2000"),
    ("checker errors, +1000 ppm", "half_ppm_checker_errors", "{:.0f}", "0"),
    ("phase error peak, +1000 ppm (UI)", "half_phase_error_peak_ui", "{:.3f}", ""),
    ("dither after cold lock (UIpp)", "half_dither_uipp", "{:.3f}", ""),
    ("dither after cold lock, 2 Gb/s (UIpp)", "cold_lock_dither_uipp", "{:.3f}", ""),
    ("AMI eye height (mVppd)", "half_ami_eye_height_mv", "{:.0f}", ""),
    ("model eye height (mVppd)", "half_ami_model_eye_height_mv", "{:.0f}", ""),
    ("eye height error (%)", "half_ami_eye_error_pct", "{:.2f}", "20"),
    ("AMI sampling margin (UI)", "half_ami_sampling_margin_ui", "{:.3f}", ""),
    ("model sampling margin (UI)", "half_ami_model_sampling_margin_ui", "{:.3f}", ""),
    ("sampling margin error (%)", "half_ami_margin_error_pct", "{:.1f}", "20"),
    ("tolerance at 5 MHz (UIpp)", "half_jtol_5mhz_uipp", "{:.3f}", "0.3, stretch"),
    ("random jitter assumed, tolerance (ps rms)", "half_jtol_rj_rms_ps", "{:.1f}", ""),
    ("bits checked a trial, tolerance", "half_jtol_bits_per_trial", "{:.0f}", ""),
    ("random jitter assumed, cases (ps rms)", "half_rj_rms_ps", "{:.1f}", ""),
    ("voltage noise assumed (mV rms)", "half_noise_mv_rms", "{:.1f}", ""),
    ("bbpd wrong votes, schematic", "bbpd_half_wrong_votes", "{:.0f}", "0"),
    ("bbpd vote latency, schematic (ps)", "bbpd_half_latency_ps", "{:.0f}", ""),
    ("multiplexer delay, less 2 Gb/s, schematic (ps)", "bbpd_half_mux_delay_ps", "{:.1f}",
     "−25 to 1000"),
    ("vote register input to vote_clk, schematic (ps)", "bbpd_half_vote_setup_ps", "{:.0f}",
     "150"),
    ("the same at 2 Gb/s, schematic (ps)", "bbpd_vote_setup_ps", "{:.0f}", "150"),
    ("retime setup of d1, schematic (ps)", "retime_half_d1_setup_ps", "{:.0f}", "100"),
    ("retime hold of d1, schematic (ps)", "retime_half_d1_hold_ps", "{:.0f}", "100"),
    ("retime setup of d3, schematic (ps)", "retime_half_d3_setup_ps", "{:.0f}", "100"),
    ("retime hold of d3, schematic (ps)", "retime_half_d3_hold_ps", "{:.0f}", "100"),
]

# the 1 Gb/s lane prints the 2 Gb/s lane's figures with a half_ prefix; the rows held as limits
# at 2 Gb/s only are project aims there, so they carry no limit here
HALF_LANE_LIMITS = {"bit_errors": "0", "eye_height_mv": "80 at ss_hot, VCO extracted",
                    "eye_width_ui": "0.55 at ss_hot, VCO extracted", "energy_pj_per_bit": "12 at tt",
                    "model_eye_error_pct": "20", "model_margin_error_pct": "20"}
HALF_LANE = [(label, f"half_{name}", form, HALF_LANE_LIMITS.get(name, ""))
             for label, name, form, _ in LANE if not name.startswith("ami_")] + [
    ("ring settle run shared with 2 Gb/s (1 = yes)", "half_start_settle_shared", "{:.0f}", ""),
]

FLOW = [
    ("routing and layout-rule violations", "drc_errors", "{:.0f}", "0"),
    ("antenna violations", "antenna_violations", "{:.0f}", "0"),
    ("worst setup slack (ns)", "setup_slack_ns", "{:.3f}", "at least 0"),
    ("worst hold slack (ns)", "hold_slack_ns", "{:.3f}", "at least 0"),
    ("setup slack, slow corner (ns)", "setup_slack_slow_ns", "{:.3f}", ""),
    ("setup slack, fast corner (ns)", "setup_slack_fast_ns", "{:.3f}", ""),
    ("hold slack, slow corner (ns)", "hold_slack_slow_ns", "{:.3f}", ""),
    ("hold slack, fast corner (ns)", "hold_slack_fast_ns", "{:.3f}", ""),
    ("density markers, left to the chip's fill", "density_errors", "{:.0f}", ""),
    ("standard cells", "cell_count", "{:.0f}", ""),
    ("cell area (µm²)", "area_um2", "{:.0f}", ""),
    ("die area (µm²)", "die_area_um2", "{:.0f}", ""),
    ("CPU time (s)", "cpu_flow_s", "{:.0f}", ""),
]

# label, bench, part (cpu_PART_s and wall_PART_s), budget as CPU / wall seconds
CPU = [
    ("blocks, whole bench", "blocks", "total", "720 / 300"),
    ("blocks: VCO operating point, before the phase loop", "blocks", "vco_point", ""),
    ("blocks: VCO characterisation, beside the phase loop", "blocks", "vco", ""),
    ("blocks: VCO table for the model", "blocks", "vco_table", ""),
    ("blocks: phase-loop runs", "blocks", "phase_loop", ""),
    ("blocks: model cases with the logic", "blocks", "model_cases", ""),
    ("lane, start state and transient", "lane", "total", "1200 / 720"),
    ("lane: phase-loop runs, beside the start and transient", "lane", "phase_loop", ""),
    ("lane: transient", "lane", "lane", ""),
    ("lane: 1 Gb/s transient, beside the 2 Gb/s one", "lane", "lane_half", ""),
]

# the planted fault that reruns blocks at every corner, and the parts of its chain
VOTE_FAULT = "vco_vote_reference_width"
FAULT_CPU = [
    ("blocks, whole bench", "total"),
    ("blocks: VCO operating point, before the phase loop", "vco_point"),
    ("blocks: phase-loop runs", "phase_loop"),
    ("blocks: model cases with the logic", "model_cases"),
]

# benches run once, or once a sample or crossing: label, configuration, bench, CPU and wall
# figures, budget
OTHER = [
    ("offsets, each of 10 samples", "okapi", "offsets", "cpu_total_s", "wall_total_s", "60 / 60"),
    ("vco_band, each of 12 crossings", "okapi", "vco_band", "cpu_total_s", "wall_total_s", ""),
    ("logic", "okapi", "logic", "cpu_logic_s", "wall_logic_s", "180 / 180"),
    ("flow", "okapi", "flow", "cpu_flow_s", "wall_flow_s", "1200 / 720"),
    ("drawn VCO, each corner", "okapi_vco", "vco", "cpu_total_s", "wall_total_s", ""),
]
TOTAL_NAMES = ("cpu_total_s", "cpu_logic_s", "cpu_flow_s")


# ---------------------------------------------------------------------------
# Reading the run
# ---------------------------------------------------------------------------

def read_figures(path):
    """Figures a bench printed as 'name = value'; other lines are the bench's own text."""
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"{path} is missing")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if " = " not in line:
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise SheetError(f"{path}:{number}: unparsed figure line {line!r}")
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise SheetError(f"{path}:{number}: {match[2]!r} is not a number") from None
    if not figures:
        raise SheetError(f"{path} holds no figure")
    return figures


def read_run(run):
    """Figures of every bench and corner: {bench: {corner: {name: value}}}; the flow runs once,
    filed under tt."""
    run = Path(run)
    figures = {bench: {corner: read_figures(run / "spec" / bench / corner / "command.log")
                       for corner in CORNERS}
               for bench in ("blocks", "lane")}
    figures["flow"] = {"tt": read_figures(run / "spec" / "flow" / "tt" / "command.log")}
    return figures


def read_values(path):
    """spec/values.csv as {row: [(where, value, unit)]}, in the file's order."""
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise SheetError(f"{path} lacks the columns row, where, value and unit")
        rows = {}
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise SheetError(f"{path}: {record['row']} at {record['where']} has value "
                                 f"{record['value']!r}") from None
            rows.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    if not rows:
        raise SheetError(f"{path} holds no row")
    return rows


def spec_rows(*configs):
    """[[spec]] rows of the limits file and of the configuration, in order."""
    rows = []
    for config in configs:
        with open(config, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


# ---------------------------------------------------------------------------
# Writing the tables
# ---------------------------------------------------------------------------

def grid(header, rows):
    """An rst simple table, columns as wide as their longest cell."""
    widths = [max(len(line[k]) for line in [header] + rows) for k in range(len(header))]
    rule = " ".join("=" * width for width in widths)

    def line(cells):
        return " ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule] + [line(cells) for cells in rows] + [rule]


def cell(figures, corner, name, form):
    if name not in figures[corner]:
        raise SheetError(f"the run at {corner} did not print {name}")
    return form.format(figures[corner][name]).replace("-", "−")


def figure_table(title, rows, figures):
    header = [title] + list(CORNERS) + ["Limit or goal"]
    body = [[label] + [cell(figures, corner, name, form) for corner in CORNERS] + [goal]
            for label, name, form, goal in rows]
    return grid(header, body)


def single_table(rows, figures):
    header = ["Figure", "Value", "Limit"]
    body = [[label, cell(figures, "tt", name, form), goal] for label, name, form, goal in rows]
    return grid(header, body)


def cpu_wall(figures, corner, part):
    cpu, wall = f"cpu_{part}_s", f"wall_{part}_s"
    for name in (cpu, wall):
        if name not in figures[corner]:
            raise SheetError(f"the run at {corner} did not print {name}")
    return f"{figures[corner][cpu]:.0f} / {figures[corner][wall]:.0f}"


def cpu_table(runs):
    header = ["Bench (CPU / wall s)"] + list(CORNERS) + ["Budget"]
    body = [[label] + [cpu_wall(runs[bench], corner, part) for corner in CORNERS] + [budget]
            for label, bench, part, budget in CPU]
    return grid(header, body)


def fault_table(run):
    """CPU and wall seconds of the vote fault's blocks chain at every corner."""
    base = Path(run) / "faults" / VOTE_FAULT / "run" / "spec" / "blocks"
    figures = {corner: read_figures(base / corner / "command.log") for corner in CORNERS}
    header = ["Vote fault (CPU / wall s)"] + list(CORNERS)
    body = [[label] + [cpu_wall(figures, corner, part) for corner in CORNERS]
            for label, part in FAULT_CPU]
    return grid(header, body)


def bench_logs(run, bench):
    """The command logs of every corner, sample and crossing of one bench."""
    logs = sorted(Path(run).glob(f"spec/{bench}/*/command.log"))
    if not logs:
        raise SheetError(f"{run} holds no log of bench {bench}")
    return logs


def span(values):
    low, high = min(values), max(values)
    return f"{low:.0f}" if round(low) == round(high) else f"{low:.0f} to {high:.0f}"


def other_table(run):
    """CPU and wall seconds of the benches that run once, or once a sample or crossing."""
    header = ["Bench", "CPU s", "Wall s", "Budget"]
    body = []
    for label, config, bench, cpu, wall, budget in OTHER:
        figures = [read_figures(log) for log in bench_logs(Path(run).parent / config, bench)]
        for name in (cpu, wall):
            if any(name not in found for found in figures):
                raise SheetError(f"a run of {bench} did not print {name}")
        body.append([label, span([f[cpu] for f in figures]), span([f[wall] for f in figures]),
                     budget])
    return grid(header, body)


def total_cpu(folder):
    """CPU seconds of every bench run below `folder` and the count of runs, from each log's
    own total; a log may hold other lines, such as a failed run's traceback."""
    total, logs = 0.0, 0
    for log in sorted(Path(folder).glob("**/command.log")):
        found = []
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match and match[1] in TOTAL_NAMES:
                try:
                    found.append(float(match[2]))
                except ValueError:
                    raise SheetError(f"{log}: {match[2]!r} is not a number") from None
        if len(found) > 1:
            raise SheetError(f"{log} prints more than one total")
        if found:
            total += found[0]
            logs += 1
    return total, logs


def totals_table(run):
    """CPU seconds of the whole sign-off: each configuration's benches and planted faults."""
    run = Path(run)
    header = ["Part of the sign-off", "Bench runs", "CPU s"]
    parts = [("okapi.toml, benches", run / "spec"),
             ("okapi.toml, planted faults", run / "faults"),
             ("okapi_vco.toml, benches and fault", run.parent / "okapi_vco")]
    body, whole = [], 0.0
    for label, folder in parts:
        cpu, logs = total_cpu(folder)
        if not logs:
            raise SheetError(f"{folder} holds no bench log with a CPU total")
        body.append([label, str(logs), f"{cpu:.0f}"])
        whole += cpu
    body.append(["sign-off in all", "", f"{whole:.0f}"])
    return grid(header, body)


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def number(value):
    return f"{value:.1f}" if abs(value) >= 1000 else f"{value:.4g}"


def spread(values):
    numbers = [value for _, value, _ in values]
    low, high = min(numbers), max(numbers)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def spec_table(rows, values):
    header = ["Row"] + list(CORNERS) + ["Limit", "Unit"]
    body = []
    for row in rows:
        found = values.get(row["name"], [])
        cells = []
        for corner in CORNERS:
            here = [entry for entry in found if entry[0].split()[0] == corner]
            cells.append(spread(here).replace("-", "−") if here else "")
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        if not found:
            cells = ["not measured"] + [""] * (len(CORNERS) - 1)
        body.append([name] + cells + [limit_text(row), row.get("unit", "")])
    return grid(header, body)


def tables(run, commit, configs):
    runs = read_run(run)
    values = read_values(Path(run) / "spec" / "values.csv")
    made = textwrap.wrap(f"Generated by okapi/datasheet.py from the sign-off run of commit {commit} "
                         "(spec/values.csv and the benches' logs). Edit the generator, not this "
                         "table.", 98)
    return {
        "spec": made + [""] + spec_table(spec_rows(*configs), values),
        "lane": made + [""] + figure_table("Figure", LANE, runs["lane"]),
        "training": made + [""] + figure_table("Figure (model with the logic)", TRAINING,
                                              runs["blocks"]),
        "ami": made + [""] + figure_table("Figure (model)", AMI, runs["blocks"]),
        "jtol": made + [""] + figure_table("Figure (model)", JTOL, runs["blocks"]),
        "half": made + [""] + figure_table("Figure (model)", HALF,
                                          runs["blocks"]),
        "half_lane": made + [""] + figure_table("Figure", HALF_LANE, runs["lane"]),
        "flow": made + [""] + single_table(FLOW, runs["flow"]),
        "blocks": made + [""] + figure_table("Figure", BLOCKS, runs["blocks"]),
        "cpu": made + [""] + cpu_table(runs),
        "cpu_faults": made + [""] + fault_table(run),
        "cpu_other": made + [""] + other_table(run),
        "cpu_totals": made + [""] + totals_table(run),
    }


def fill(text, generated):
    """The sheet's text with each marked table replaced; every table must be marked once."""
    lines = text.splitlines()
    for name, body in generated.items():
        begin, end = BEGIN.format(name=name), END.format(name=name)
        if lines.count(begin) != 1 or lines.count(end) != 1:
            raise SheetError(f"the sheet must mark table {name} once with '{begin}' and '{end}'")
        first, last = lines.index(begin), lines.index(end)
        if last < first:
            raise SheetError(f"table {name} ends before it begins")
        lines[first + 1:last] = [""] + body + [""]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    run, commit = argv[1], argv[2]
    sheet = Path(argv[3]) if len(argv) == 4 else ROOT / "doc" / "datasheet.rst"
    configs = [ROOT / "signoff" / "okapi.limits.toml", ROOT / "signoff" / "okapi.toml"]
    try:
        sheet.write_text(fill(sheet.read_text(), tables(run, commit, configs)))
    except (SheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
