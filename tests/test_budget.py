import numpy as np
import pytest

from peaknull import budget

RAW = """Title: * test
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 7
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise_rsource\tvoltage-density
\t3\tonoise_rsource_thermal\tvoltage-density
\t4\tonoise_n.xdut.xcs.xm2[3].nsg13_lv_nmos\tvoltage-density
\t5\tonoise_n.xdut.xcs.xm2[3].nsg13_lv_nmos_idid\tvoltage-density
\t6\tonoise_n.xdut.xcg.xrl1.nr1\tvoltage-density
Values:
0\t2e9
\t3.0
\t2.0
\t2.0
\t1.0
\t0.9
\t2.0
1\t4e9
\t4.0
\t2.0
\t2.0
\t2.0
\t1.8
\t1.0
"""


def test_totals_kept_and_parts_dropped(tmp_path):
    path = tmp_path / "terms.raw"
    path.write_text(RAW)
    found = budget.terms(path)
    assert set(found) == {"onoise_spectrum", "onoise_rsource", "onoise_n.xdut.xcs.xm2[3].nsg13_lv_nmos",
                          "onoise_n.xdut.xcg.xrl1.nr1"}
    np.testing.assert_allclose(found["onoise_n.xdut.xcs.xm2[3].nsg13_lv_nmos"], [1.0, 2.0])


def test_shares_are_powers_over_the_source(tmp_path):
    path = tmp_path / "terms.raw"
    path.write_text(RAW)
    shares, factor = budget.grouped(budget.terms(path))
    np.testing.assert_allclose(shares["m2"], [0.25, 1.0])
    np.testing.assert_allclose(shares["rl1"], [1.0, 0.25])
    np.testing.assert_allclose(factor, [2.25, 4.0])


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "terms.raw"
    path.write_text(RAW.replace("\t1.8\n", ""))
    with pytest.raises(ValueError):
        budget.terms(path)
    path.write_text("no listing here\n")
    with pytest.raises(ValueError):
        budget.terms(path)
    with pytest.raises(FileNotFoundError):
        budget.terms(tmp_path / "absent.raw")


def test_extracted_devices_grouped_by_their_role(tmp_path):
    path = tmp_path / "terms.raw"
    path.write_text(RAW.replace("xdut.xcs.xm2[3]", "xdut.xcore.x47").replace("xdut.xcg.xrl1", "xdut.xcore.x9"))
    groups = {"n.xdut.xcore.x47.nsg13_lv_nmos": "m1", "n.xdut.xcore.x9.nr1": "rl2"}
    shares, _ = budget.grouped(budget.terms(path), groups)
    np.testing.assert_allclose(shares["m1"], [0.25, 1.0])
    np.testing.assert_allclose(shares["rl2"], [1.0, 0.25])
    np.testing.assert_allclose(shares["m2"], [0.0, 0.0])
