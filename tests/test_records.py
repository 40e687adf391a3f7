import pytest

from peaknull import records_doc, runs, trim


def model_log(picked=5):
    lines = []
    for mode in runs.MODES:
        for code in trim.CODES:
            lines += [f"s21_min_db_code{code}_{mode} = {12 + 0.1 * code:.3f}",
                      f"nf_max_db_code{code}_{mode} = {5 - 0.1 * code:.3f}",
                      f"nf_4g_db_code{code}_{mode} = {4 - 0.1 * code:.3f}"]
        lines.append(f"model_code_{mode} = {picked}")
    return "\n".join(lines) + "\n"


def test_code_table_marks_the_model_pick(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(model_log())
    lines = records_doc.code_table(runs.log_values(path), path, "lp", "ss_hot")
    assert lines[0] == "### LP, ss_hot"
    assert "| 5* | 12.50 | 4.50 | 3.50 |" in lines
    assert "| 4 | 12.40 | 4.60 | 3.60 |" in lines


def test_code_table_missing_code_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(model_log().replace("nf_4g_db_code3_hg", "nf_4g_db_code3_xx"))
    with pytest.raises(ValueError, match="nf_4g_db_code3_hg"):
        records_doc.code_table(runs.log_values(path), path, "hg", "tt")


def test_missing_run_fails(tmp_path):
    with pytest.raises(SystemExit, match="model_records"):
        records_doc.main([str(tmp_path)])


def test_compression_figure_or_its_reason():
    text = "p1db_model_lp: none, the swing runs past the grid\n"
    assert records_doc.power({"p1db_model_hg_dbm": ["-9.004"]}, "", "p1db_model_hg_dbm") == "-9.00 dBm"
    assert records_doc.power({}, text, "p1db_model_lp_dbm") == "none (none, the swing runs past the grid)"
    with pytest.raises(ValueError, match="p1db_model_hg_dbm"):
        records_doc.power({}, text, "p1db_model_hg_dbm")
