import pytest

from dilvex.symmetry import NetlistError, farads, main, net_capacitances, symmetry_figures

CORE = """\
* extracted
.subckt frontend_core vdd vss pad_in pad_rep gp gn
X0 a vbcg pad_in vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
C0 a vss 12.5f
C1 vss b 12.2f
C2 a vss 0.25f
C3 a vdd 3.0f
C4 b vdd
+ 3.4f
C5 a b 0.8f
C6 gp vss 20f
C7 gn vss 21.5f
C8 gp vdd 1e-15
C9 gn vdd 1.0f
C10 pad_in vss 40f
C11 pad_rep vss 0.043p
C12 vdd vss 100f
.ends
.subckt other a vss
C0 a vss 99f
.ends
"""


def test_known_capacitances():
    caps = net_capacitances(CORE, "frontend_core")
    assert caps[("a", "vss")] == pytest.approx(12.75)
    assert caps[("b", "vss")] == pytest.approx(12.2)
    assert caps[("b", "vdd")] == pytest.approx(3.4)
    assert caps[("a", "b")] == pytest.approx(0.8)
    assert caps[("pad_rep", "vss")] == pytest.approx(43.0)


def test_figures_of_each_pair():
    figures = symmetry_figures(net_capacitances(CORE, "frontend_core"))
    assert figures["cap_a_vss_ff"] == pytest.approx(12.75)
    assert figures["delta_ab_vss_ff"] == pytest.approx(0.55)
    assert figures["delta_ab_vdd_ff"] == pytest.approx(0.4)
    assert figures["delta_g_vss_ff"] == pytest.approx(1.5)
    assert figures["delta_g_vdd_ff"] == pytest.approx(0.0)
    assert figures["delta_pad_vss_ff"] == pytest.approx(3.0)
    assert figures["delta_pad_vdd_ff"] == pytest.approx(0.0)


def test_difference_is_the_same_in_both_orders():
    swapped = CORE.replace(" a ", " t ").replace(" b ", " a ").replace(" t ", " b ")
    forward = symmetry_figures(net_capacitances(CORE, "frontend_core"))
    backward = symmetry_figures(net_capacitances(swapped, "frontend_core"))
    assert backward["cap_a_vss_ff"] == pytest.approx(12.2)
    assert backward["delta_ab_vss_ff"] == pytest.approx(forward["delta_ab_vss_ff"])
    assert backward["delta_ab_vdd_ff"] == pytest.approx(forward["delta_ab_vdd_ff"])


def test_aliases_fold_the_substrate():
    text = CORE.replace("C1 vss b", "C1 VSUBS b")
    caps = net_capacitances(text, "frontend_core", aliases={"VSUBS": "vss"})
    assert caps[("b", "vss")] == pytest.approx(12.2)


@pytest.mark.parametrize("text, value", [("1.5f", 1.5e-15), ("2p", 2e-12), ("3e-15", 3e-15), ("4.0fF", 4e-15),
                                         ("0.5a", 0.5e-18)])
def test_units(text, value):
    assert farads(text) == pytest.approx(value)


def test_schematic_without_capacitance_fails():
    schematic = ".subckt frontend_core vdd vss a b\nX0 a b vss vss nfet w=1 l=1\n.ends\n"
    with pytest.raises(NetlistError, match="no extracted capacitance on net a"):
        symmetry_figures(net_capacitances(schematic, "frontend_core"))


def test_missing_net_fails():
    with pytest.raises(NetlistError, match="net gn"):
        symmetry_figures(net_capacitances(CORE.replace("gn", "gx"), "frontend_core"))


def test_missing_cell_fails():
    with pytest.raises(NetlistError, match="no subcircuit"):
        net_capacitances(CORE, "gain_stage")


@pytest.mark.parametrize("line", ["C0 a vss 12.5q", "C0 a vss", "C0 a vss twelve"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(NetlistError):
        net_capacitances(CORE.replace("C0 a vss 12.5f", line), "frontend_core")


def test_command_prints_figures(tmp_path, capsys):
    netlist = tmp_path / "core.spice"
    netlist.write_text(CORE)
    main([str(netlist), "frontend_core"])
    printed = capsys.readouterr().out
    assert "delta_ab_vss_ff = 0.5500" in printed
    assert "cap_pad_rep_vss_ff = 43.0000" in printed


def test_command_without_netlist_fails(tmp_path):
    with pytest.raises(SystemExit, match="symmetry"):
        main([str(tmp_path / "missing.spice"), "frontend_core"])
