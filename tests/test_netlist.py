from pathlib import Path

import pytest

from peaknull import netlist

CASE = Path(__file__).resolve().parent / "cases" / "flatten_two_levels.spice"


def test_flattened_names_and_nodes():
    found = {element.path: element for element in netlist.read([CASE])}
    assert found["xdut.xa.xm1"].nodes == ("xdut.mid", "rfin", "0", "0")
    assert found["xdut.xb.xm1"].nodes == ("rfout", "xdut.mid", "0", "0")
    assert found["xdut.xb.xm1"].device == "n.xdut.xb.xm1.nsg13_lv_nmos"
    assert found["xdut.xa.xr1"].device == "n.xdut.xa.xr1.nr1"
    assert found["xdut.xa.cw"].value == pytest.approx(3.5e-15)
    assert found["xdut.ls"].value == pytest.approx(8.4e-9)
    assert found["xdut.rls"].nodes == ("xdut.nls", "0")


@pytest.mark.parametrize("text, expected", [("3.75n", 3.75e-9), ("9.42", 9.42), ("1meg", 1e6), ("2e-15", 2e-15)])
def test_spice_numbers(text, expected):
    assert netlist.number(text) == pytest.approx(expected)


def test_unknown_subcircuit_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(CASE.read_text().replace("sg13_lv_nmos w=5u", "nokit_nmos w=5u"))
    with pytest.raises(ValueError, match="unknown subcircuit"):
        netlist.read([path])


def test_garbled_number_fails():
    with pytest.raises(ValueError):
        netlist.number("3.7.5n")
