# ---------------------------------------------------------------------------
# test_layout.py  layout script and wiring capacitance
# ---------------------------------------------------------------------------
import pytest

from layout import vco, wiring


def write(tmp_path, text):
    path = tmp_path / "x.spice"
    path.write_text(text)
    return path


def test_capacitance_counts_on_both_nets(tmp_path):
    path = write(tmp_path, "X0 a b c vss sg13_lv_nmos w=1u l=1u\n"
                           "C0 o0 vss 2f\nC1 o0 o1 3.5e-15\nC2 o1 vss 0.5p\n")
    total = wiring.net_capacitance(path)
    assert total["o0"] == pytest.approx(5.5)
    assert total["o1"] == pytest.approx(503.5)
    assert total["vss"] == pytest.approx(502.0)


def test_capacitance_units(tmp_path):
    assert wiring.farads_to_ff("1e-15") == pytest.approx(1.0)
    assert wiring.farads_to_ff("20a") == pytest.approx(0.02)
    assert wiring.farads_to_ff("2f") == pytest.approx(2.0)


def test_garbled_or_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError):
        wiring.net_capacitance(write(tmp_path, "C0 o0 vss 2x\n"))
    with pytest.raises(ValueError):
        wiring.net_capacitance(write(tmp_path, "X0 a b c vss nmos\n"))
    with pytest.raises(FileNotFoundError):
        wiring.net_capacitance(tmp_path / "none.spice")


def test_missing_net_fails(tmp_path, capsys):
    path = write(tmp_path, "C0 o0 vss 2f\n")
    assert wiring.main([str(path), "o0", "o7"]) == 1
    assert "o7" in capsys.readouterr().err


def test_schematic_reading_keeps_every_device():
    ports, devices = vco.read_schematic()
    assert ports[:2] == ["vctrl", "vc_mid"] and ports[-2:] == ["vdd", "vss"]
    assert devices["XMSP3"].fingers == 4 and devices["XMSP3"].w == pytest.approx(29.46)
    assert devices["XRIB"].kind == "rppd" and devices["XRIB"].l == pytest.approx(250)
    assert not any(name.startswith("C") for name in devices)


def test_schematic_with_unknown_model_fails(tmp_path):
    path = tmp_path / "vco.sp"
    path.write_text(".subckt vco a b\nXM1 a b a a nokit_nmos w=1u l=1u\n.ends vco\n")
    with pytest.raises(ValueError, match="nokit_nmos"):
        vco.read_schematic(path)
