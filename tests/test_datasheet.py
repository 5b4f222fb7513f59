# ---------------------------------------------------------------------------
# test_datasheet.py  tables of the datasheet from a sign-off run
# ---------------------------------------------------------------------------
import pytest

from okapi import datasheet

HEADER = "row,where,value,unit,netlist\n"


def write_run(root, override=None):
    """A run folder whose every figure is 1.5, except those in override {(bench, corner, name)}."""
    override = override or {}
    names = {"blocks": {name for _, name, _, _ in datasheet.TRAINING + datasheet.BLOCKS
                        + datasheet.AMI + datasheet.JTOL},
             "lane": {name for _, name, _, _ in datasheet.LANE},
             "flow": {name for _, name, _, _ in datasheet.FLOW}}
    for _, bench, name, _ in datasheet.CPU:
        names[bench].add(name)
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
