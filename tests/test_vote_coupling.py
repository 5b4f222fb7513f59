# ---------------------------------------------------------------------------
# test_vote_coupling.py  vote-line coupling imbalance on small netlists
# ---------------------------------------------------------------------------
import pytest

from benches import vote_coupling

FEMTO = 1e-15


def netlist(folder, capacitors, drop=(), extra=""):
    """A small extracted vco: vote inverters, one leg per node, and the given capacitor lines."""
    devices = [f"XI{line} {complement} {line} vss vss sg13_lv_nmos w=0.5u l=0.13u"
               for line, complement in vote_coupling.PAIRS]
    devices += ["XMPF ctl pf vdd vdd sg13_lv_pmos w=16u l=1u",
                "XMNVR vr vr vss vss sg13_lv_nmos w=4u l=2u",
                "XMPN pn pn vdd vdd sg13_lv_pmos w=2u l=1u"]
    devices = [d for d in devices if not set(drop) & set(d.split())]
    text = "\n".join(["* vco, extracted by Magic",
                      ".subckt vco up0 up1 up2 up3 dn0 dn1 dn2 dn3 vdd vss",
                      *devices, *capacitors, ".ends vco", extra, ""])
    path = folder / "vco.spice"
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

def test_known_imbalance(tmp_path):
    path = netlist(tmp_path, ["Cw0 ctl up0 0.82f", "Cw1 ctl upb0 3.5e-16"])
    worst = vote_coupling.imbalances(path)["ctl"]
    assert worst.gap == pytest.approx(0.47 * FEMTO, abs=1e-6 * FEMTO)
    assert (worst.line, worst.complement) == ("up0", "upb0")
    assert worst.c_line == pytest.approx(0.82 * FEMTO, abs=1e-6 * FEMTO)
    assert worst.c_complement == pytest.approx(0.35 * FEMTO, abs=1e-6 * FEMTO)


def test_either_order(tmp_path):
    first = vote_coupling.imbalances(netlist(tmp_path, ["Cw0 vr dn2 2.04f", "Cw1 vr dnb2 2.27f"]))
    second = vote_coupling.imbalances(netlist(tmp_path, ["Cw0 dn2 vr 2.04f", "Cw1 dnb2 vr 2.27f"]))
    assert first == second
    assert first["vr"].gap == pytest.approx(0.23 * FEMTO, abs=1e-6 * FEMTO)


def test_worst_pair_in_both_orders(tmp_path):
    path = netlist(tmp_path, ["Cw0 vr up1 0.11f", "Cw1 upb1 vr 0.79f",
                              "Cw2 dn3 vr 0.78f", "Cw3 vr dnb3 2.17f",
                              "Cw4 vr dn0 2.04f", "Cw5 dnb0 vr 2.27f"])
    worst = vote_coupling.imbalances(path)["vr"]
    assert (worst.line, worst.complement) == ("dn3", "dnb3")
    assert worst.gap == pytest.approx(1.39 * FEMTO, abs=1e-6 * FEMTO)

    # the same pairs with every capacitor turned round
    path = netlist(tmp_path, ["Cw0 up1 vr 0.11f", "Cw1 vr upb1 0.79f",
                              "Cw2 vr dn3 0.78f", "Cw3 dnb3 vr 2.17f",
                              "Cw4 dn0 vr 2.04f", "Cw5 vr dnb0 2.27f"])
    assert vote_coupling.imbalances(path)["vr"] == worst


def test_split_capacitors_add(tmp_path):
    path = netlist(tmp_path, ["Cw0 ctl up3 0.5f", "Cw1 up3 ctl 0.32f",
                              "Cw2 ctl upb3 0.2f", "Cw3 upb3 ctl", "+ 0.15f"])
    worst = vote_coupling.imbalances(path)["ctl"]
    assert (worst.line, worst.complement) == ("up3", "upb3")
    assert worst.c_line == pytest.approx(0.82 * FEMTO, abs=1e-6 * FEMTO)
    assert worst.c_complement == pytest.approx(0.35 * FEMTO, abs=1e-6 * FEMTO)


def test_uncoupled_line_counts_zero(tmp_path):
    worst = vote_coupling.imbalances(netlist(tmp_path, ["Cw0 pn dnb1 0.2f"]))
    assert (worst["pn"].line, worst["pn"].c_line) == ("dn1", 0.0)
    assert worst["pn"].gap == pytest.approx(0.2 * FEMTO, abs=1e-6 * FEMTO)
    assert worst["ctl"].gap == 0.0


def test_only_the_top_cell_counts(tmp_path):
    other = "\n".join([".subckt clkbuf ctl up0 vss", "C0 ctl up0 5f", ".ends clkbuf"])
    nested = [".subckt inner ctl upb0", "C9 ctl upb0 7f", ".ends inner", "Cw0 ctl up0 0.1f"]
    worst = vote_coupling.imbalances(netlist(tmp_path, nested, extra=other))["ctl"]
    assert worst.c_line == pytest.approx(0.1 * FEMTO, abs=1e-6 * FEMTO)
    assert worst.c_complement == 0.0


def test_printed_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist(tmp_path, ["Cw0 ctl dnb2 0.83f",
                                                                 "Cw1 dn2 ctl 0.35f"])))
    assert vote_coupling.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = [line for line in lines if " = " in line]
    assert figures == ["vote_ctl_imbalance_ff = 0.4800", "vote_vr_imbalance_ff = 0.0000",
                       "vote_pn_imbalance_ff = 0.0000"]
    assert "vote_ctl worst pair dn2/dnb2: 0.3500 fF against 0.8300 fF" in lines


# ---------------------------------------------------------------------------
# refusals
# ---------------------------------------------------------------------------

def test_missing_node_fails(tmp_path):
    with pytest.raises(ValueError, match="no net pn"):
        vote_coupling.imbalances(netlist(tmp_path, ["Cw0 ctl up0 0.82f"], drop=["pn"]))


def test_missing_line_fails(tmp_path):
    with pytest.raises(ValueError, match="no net dnb1"):
        vote_coupling.imbalances(netlist(tmp_path, ["Cw0 ctl up0 0.82f"], drop=["dnb1"]))


def test_missing_or_empty_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no netlist"):
        vote_coupling.imbalances(tmp_path / "absent.spice")
    (tmp_path / "empty.spice").write_text("\n")
    with pytest.raises(ValueError, match="empty"):
        vote_coupling.imbalances(tmp_path / "empty.spice")


@pytest.mark.parametrize("line", ["Cw0 ctl up0", "Cw0 ctl up0 0.82ff", "Cw0 ctl up0 fF",
                                  "Cw0 ctl up0 0.82f m=2"])
def test_garbled_capacitor_fails(tmp_path, line):
    with pytest.raises(ValueError, match="capacitor line not understood"):
        vote_coupling.imbalances(netlist(tmp_path, [line]))


def test_netlist_without_vco_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt clkbuf a b\nC0 a b 1f\n.ends clkbuf\n")
    with pytest.raises(ValueError, match="no .subckt vco"):
        vote_coupling.imbalances(path)


def test_main_reports_failure(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist(tmp_path, [], drop=["pn"])))
    assert vote_coupling.main([]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "no net pn" in captured.err
