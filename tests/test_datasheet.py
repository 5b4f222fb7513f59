# ---------------------------------------------------------------------------
# test_datasheet.py  tables of the datasheet from a sign-off run
# ---------------------------------------------------------------------------
import pytest

from okapi import datasheet

HEADER = "row,where,value,unit,netlist\n"


def write_log(folder, lines):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def write_other(root, cpu=(40.0, 61.5), wall=(20.0, 30.0)):
    """Logs of the benches that run once or once a sample, in the sign-off's folders."""
    for label, config, bench, cpu_name, wall_name, _ in datasheet.OTHER:
        base = root.parent / config / "spec" / bench
        for k, (used, took) in enumerate(zip(cpu, wall)):
            if not (base / f"case{k}" / "command.log").exists():
                write_log(base / f"case{k}", [f"{cpu_name} = {used}", f"{wall_name} = {took}"])


def write_run(root, override=None):
    """A run folder whose every figure is 1.5, except those in override {(bench, corner, name)}."""
    override = override or {}
    names = {"blocks": {name for _, name, _, _ in datasheet.TRAINING + datasheet.BLOCKS
                        + datasheet.AMI + datasheet.JTOL + datasheet.HALF},
             "lane": {name for _, name, _, _ in datasheet.LANE + datasheet.HALF_LANE},
             "flow": {name for _, name, _, _ in datasheet.FLOW} | {"wall_flow_s"}}
    for _, bench, part, _ in datasheet.CPU:
        names[bench] |= {f"cpu_{part}_s", f"wall_{part}_s"}
    for bench, wanted in names.items():
        for corner in datasheet.CORNERS if bench != "flow" else ("tt",):
            folder = root / "spec" / bench / corner
            folder.mkdir(parents=True)
            lines = ["ngspice started"]
            for name in sorted(wanted):
                value = override.get((bench, corner, name), 1.5)
                if value is not None:
                    lines.append(f"{name} = {value}")
            (folder / "command.log").write_text("\n".join(lines) + "\n")
    (root / "spec" / "values.csv").write_text(
        HEADER + "eye_height_slow,ss_hot,735.158,mVppd,schematic\n"
        "slicer_offset,tt sample 1,12.0,mV,schematic\n"
        "slicer_offset,tt sample 2,6.0,mV,schematic\n")
    write_other(root)
    write_log(root / "faults" / "fault" / "run" / "spec" / "blocks" / "tt", ["cpu_total_s = 9"])
    for corner in datasheet.CORNERS:
        lines = [f"{kind}_{part}_s = 2.5" for _, part in datasheet.FAULT_CPU
                 for kind in ("cpu", "wall")]
        write_log(root / "faults" / datasheet.VOTE_FAULT / "run" / "spec" / "blocks" / corner,
                  lines)
    return root


SPEC = [{"name": "eye_height_slow", "min": 80, "unit": "mVppd"},
        {"name": "slicer_offset", "max": 20, "unit": "mV"},
        {"name": "jtol_10mhz", "min": 0.3, "unit": "UIpp", "stretch": True}]


def table_row(lines, label):
    return next(line for line in lines if line.startswith(label))


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def test_figures_known_answer(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("a note\neye_height_mv = 699.5\ncpu_total_s = 1762.0\n")
    assert datasheet.read_figures(log) == {"eye_height_mv": 699.5, "cpu_total_s": 1762.0}


@pytest.mark.parametrize("text", ["eye_height_mv = nan-ish\n", "eye height = 3\n", "\n"])
def test_garbled_figures_fail(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(datasheet.SheetError):
        datasheet.read_figures(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(datasheet.SheetError, match="missing"):
        datasheet.read_figures(tmp_path / "command.log")


def test_values_garbled_or_missing_fail(tmp_path):
    values = tmp_path / "values.csv"
    with pytest.raises(datasheet.SheetError, match="missing"):
        datasheet.read_values(values)
    values.write_text("row,value\nenergy,3.2\n")
    with pytest.raises(datasheet.SheetError, match="columns"):
        datasheet.read_values(values)
    values.write_text(HEADER + "energy,tt,fast,pJ/bit,schematic\n")
    with pytest.raises(datasheet.SheetError, match="energy"):
        datasheet.read_values(values)


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def test_figure_cells_follow_their_corner(tmp_path):
    run = write_run(tmp_path, {("lane", "ss_hot", "eye_height_mv"): 735.2,
                               ("lane", "tt", "phase_error_bit32_ui"): -0.049})
    lines = datasheet.tables(run, "abc1234", [])["lane"]
    assert table_row(lines, "eye height").split()[3:6] == ["2", "735", "2"]
    assert "−0.049" in table_row(lines, "phase error")
    assert "abc1234" in " ".join(lines)


def test_half_lane_table_reads_the_half_rate_figures_of_the_lane(tmp_path):
    run = write_run(tmp_path, {("lane", "ss_hot", "half_eye_height_mv"): 612.4,
                               ("lane", "ss_hot", "eye_height_mv"): 735.2,
                               ("lane", "tt", "half_energy_pj_per_bit"): 6.65})
    lines = datasheet.tables(run, "abc1234", [])["half_lane"]
    assert table_row(lines, "eye height").split()[3:6] == ["2", "612", "2"]
    assert table_row(lines, "energy").split()[2:5] == ["6.65", "1.50", "1.50"]


def test_half_table_gives_the_bbpd_bench_in_place_of_the_estimate(tmp_path):
    run = write_run(tmp_path, {("blocks", "ss_hot", "bbpd_half_mux_delay_ps"): -0.0017,
                               ("blocks", "tt", "retime_half_d3_hold_ps"): 737.1})
    lines = datasheet.tables(run, "abc1234", [])["half"]
    row = table_row(lines, "multiplexer delay, less").split()
    assert row[row.index("(ps)") + 1:] == ["1.5", "−0.0", "1.5", "−25", "to", "1000"]
    row = table_row(lines, "retime hold of d3").split()
    assert row[row.index("(ps)") + 1:] == ["737", "2", "2", "100"]
    assert not any("estimated" in line for line in lines)


def test_flow_table_reads_its_one_run(tmp_path):
    run = write_run(tmp_path, {("flow", "tt", "setup_slack_ns"): -0.25})
    lines = datasheet.tables(run, "abc1234", [])["flow"]
    assert table_row(lines, "worst setup slack").split()[4] == "−0.250"


def test_missing_figure_names_its_corner(tmp_path):
    run = write_run(tmp_path, {("blocks", "ff_cold", "cold_lock_us"): None})
    with pytest.raises(datasheet.SheetError, match="ff_cold did not print cold_lock_us"):
        datasheet.tables(run, "abc1234", [])


def test_spec_rows_show_range_and_unmeasured(tmp_path):
    values = datasheet.read_values(write_run(tmp_path) / "spec" / "values.csv")
    lines = datasheet.spec_table(SPEC, values)
    assert table_row(lines, "slicer_offset").split()[1:4] == ["6", "to", "12"]
    assert table_row(lines, "eye_height_slow").split()[1] == "735.2"
    assert "not measured" in table_row(lines, "jtol_10mhz (stretch)")


@pytest.mark.parametrize("order", [(12.0, 6.0), (6.0, 12.0)])
def test_spread_either_order(order):
    assert datasheet.spread([("tt sample", order[0], "mV"), ("tt sample", order[1], "mV")]) \
        == "6 to 12"


def test_limit_text():
    assert datasheet.limit_text({"max": 20}) == "at most 20"
    assert datasheet.limit_text({"min": 0.3}) == "at least 0.3"
    assert datasheet.limit_text({"min": 0.25, "max": 0.75}) == "0.25 to 0.75"


# ---------------------------------------------------------------------------
# Filling the sheet
# ---------------------------------------------------------------------------

def test_fill_replaces_only_between_marks():
    text = "intro\n.. begin table lane\nold\n.. end table lane\nafter\n"
    once = datasheet.fill(text, {"lane": ["new"]})
    assert once == "intro\n.. begin table lane\n\nnew\n\n.. end table lane\nafter\n"
    assert datasheet.fill(once, {"lane": ["new"]}) == once


def test_fill_needs_every_mark():
    with pytest.raises(datasheet.SheetError, match="table cpu"):
        datasheet.fill(".. begin table lane\n.. end table lane\n", {"cpu": ["x"]})
    with pytest.raises(datasheet.SheetError, match="ends before"):
        datasheet.fill(".. end table lane\n.. begin table lane\n", {"lane": ["x"]})


# ---------------------------------------------------------------------------
# CPU time
# ---------------------------------------------------------------------------

def test_cpu_cells_give_cpu_and_wall(tmp_path):
    run = write_run(tmp_path / "okapi", {("lane", "ss_hot", "cpu_lane_s"): 1200.4,
                                         ("lane", "ss_hot", "wall_lane_s"): 1260.6})
    row = table_row(datasheet.tables(run, "abc1234", [])["cpu"], "lane: transient")
    assert row.split()[2:7] == ["2", "/", "2", "1200", "/"]
    assert "1200 / 1261" in row


def test_cpu_cell_needs_both_figures(tmp_path):
    run = write_run(tmp_path / "okapi", {("blocks", "tt", "wall_vco_s"): None})
    with pytest.raises(datasheet.SheetError, match="wall_vco_s"):
        datasheet.tables(run, "abc1234", [])


@pytest.mark.parametrize("cpu", [(40.0, 61.5), (61.5, 40.0)])
def test_other_benches_give_their_span(tmp_path, cpu):
    run = tmp_path / "okapi"
    run.mkdir()
    write_other(run, cpu=cpu)
    lines = datasheet.other_table(run)
    assert table_row(lines, "offsets").split()[5:9] == ["40", "to", "62", "20"]


def test_other_bench_without_its_figure_fails(tmp_path):
    run = tmp_path / "okapi"
    write_log(run.parent / "okapi" / "spec" / "logic" / "tt", ["cpu_logic_s = 12"])
    write_other(run)
    with pytest.raises(datasheet.SheetError, match="wall_logic_s"):
        datasheet.other_table(run)
    with pytest.raises(datasheet.SheetError, match="no log of bench nothing"):
        datasheet.bench_logs(run, "nothing")


def test_total_cpu_adds_each_log_once(tmp_path):
    write_log(tmp_path / "a", ["x = 1", "cpu_vco_s = 500", "cpu_total_s = 1000.5"])
    write_log(tmp_path / "b" / "c", ["Traceback", "  value = call(x)", "cpu_logic_s = 20"])
    write_log(tmp_path / "d", ["no total here"])
    assert datasheet.total_cpu(tmp_path) == (1020.5, 2)


def test_total_cpu_refuses_two_totals_or_a_garbled_one(tmp_path):
    write_log(tmp_path / "a", ["cpu_total_s = 10", "cpu_flow_s = 20"])
    with pytest.raises(datasheet.SheetError, match="more than one total"):
        datasheet.total_cpu(tmp_path)
    (tmp_path / "a" / "command.log").write_text("cpu_total_s = ten\n")
    with pytest.raises(datasheet.SheetError):
        datasheet.total_cpu(tmp_path)


def test_totals_table_needs_every_part(tmp_path):
    run = tmp_path / "okapi"
    write_log(run / "spec" / "lane" / "tt", ["cpu_total_s = 3000"])
    write_log(run / "faults" / "f" / "run" / "spec" / "blocks" / "tt", ["cpu_total_s = 1500"])
    with pytest.raises(datasheet.SheetError, match="okapi_vco"):
        datasheet.totals_table(run)
    write_log(tmp_path / "okapi_vco" / "spec" / "vco" / "tt", ["cpu_total_s = 80"])
    lines = datasheet.totals_table(run)
    assert table_row(lines, "sign-off in all").split()[-1] == "4580"
    assert table_row(lines, "okapi.toml, planted faults").split()[-1] == "1500"


def test_fault_table_gives_the_vote_fault_chain_per_corner(tmp_path):
    run = write_run(tmp_path / "okapi")
    log = run / "faults" / datasheet.VOTE_FAULT / "run" / "spec" / "blocks" / "ss_hot" / "command.log"
    log.write_text(log.read_text().replace("cpu_phase_loop_s = 2.5", "cpu_phase_loop_s = 401.6"))
    row = table_row(datasheet.tables(run, "abc1234", [])["cpu_faults"], "blocks: phase-loop runs")
    assert row.split()[3:9] == ["2", "/", "2", "402", "/", "2"]


def test_fault_table_needs_every_corner(tmp_path):
    run = write_run(tmp_path / "okapi")
    (run / "faults" / datasheet.VOTE_FAULT / "run" / "spec" / "blocks" / "ff_cold"
     / "command.log").unlink()
    with pytest.raises(datasheet.SheetError, match="ff_cold"):
        datasheet.tables(run, "abc1234", [])
