from pathlib import Path

import pytest

from peaknull import wires

CASES = Path(__file__).parent / "cases"


def test_capacitance_values():
    assert wires.farads("12.5f") == pytest.approx(12.5e-15)
    assert wires.farads("3e-15") == pytest.approx(3e-15)
    assert wires.farads("0.2p") == pytest.approx(2e-13)
    assert wires.farads("1.5fF") == pytest.approx(1.5e-15)
    for garbled in ("", "abc", "1.2.3f", "5meg", "f"):
        with pytest.raises(ValueError):
            wires.farads(garbled)


def test_hierarchy_flattened_onto_core_nets():
    sums = wires.totals(CASES / "wires_hier.sp", "lna_core", ("x", "d1", "sum"))
    # x: xone's a; d1: xone's b, xtwo's a and the core's own load; sum: xtwo's b
    assert sums == pytest.approx({"x": 10.0, "d1": 20.0 + 10.0 + 4.0, "sum": 20.0})


def test_coupling_counts_on_both_nets():
    sums = wires.totals(CASES / "wires_flat.sp", "lna_core")
    assert sums == pytest.approx({"x": 12.5, "d1": 4.5, "d2": 21.5, "sum": 4.0})


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        wires.totals(tmp_path / "none.sp", "lna_core")


def test_missing_cell_fails():
    with pytest.raises(ValueError):
        wires.totals(CASES / "wires_flat.sp", "nocell")


def test_garbled_value_fails(tmp_path):
    netlist = tmp_path / "bad.sp"
    netlist.write_text(".subckt lna_core x d1 d2 sum vss\nC0 x vss twelve\n.ends\n")
    with pytest.raises(ValueError):
        wires.totals(netlist, "lna_core")


def test_unclosed_subcircuit_fails(tmp_path):
    netlist = tmp_path / "open.sp"
    netlist.write_text(".subckt lna_core x d1 d2 sum vss\nC0 x vss 1f\n")
    with pytest.raises(ValueError):
        wires.totals(netlist, "lna_core")


def test_main_prints_both_figures(capsys):
    status = wires.main(["--extracted", str(CASES / "wires_flat.sp")])
    assert status == 0
    out = capsys.readouterr().out
    assert "wire_d2_ff = 21.50" in out and "estimate_x_ff = 51.00" in out and "estimate_d1_ff = 14.00" in out


def test_main_fails_without_netlist(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SystemExit):
        wires.main([])
