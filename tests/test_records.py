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


def test_figure_in_dbm_or_its_reason():
    text = "iip3_model_lp: none, the swing runs past the grid\n"
    assert records_doc.power({"iip3_model_hg_dbm": ["-9.004"]}, "", "iip3_model_hg_dbm") == "-9.00 dBm"
    assert records_doc.power({}, text, "iip3_model_lp_dbm") == "none (none, the swing runs past the grid)"
    with pytest.raises(ValueError, match="iip3_model_hg_dbm"):
        records_doc.power({}, text, "iip3_model_hg_dbm")


# LINEARITY
def linearity_run(folder, model_dbm, transistors_dbm):
    """A records folder with the distortion log at tt and the iip3 bench's post log."""
    lines = ["hg at code 7, per tone", "lp at code 6, per tone"]
    for tag, offset in (("hg", -0.3), ("hg_code4", 0.0), ("lp", -1.0), ("lp_code4", -0.5)):
        lines.append(f"iip3_model_{tag}_dbm = {model_dbm + offset:.3f}")
        lines.append(f"p1db_model_{tag}_dbm = -9.500")
        for role, share in zip(records_doc.DEVICES, (0.05, 0.02, 0.1, 0.08, 0.75)):
            lines.append(f"im3_share_{role}_{tag} = {share:.3f}")
    (folder / "spec" / "distortion" / "tt").mkdir(parents=True)
    (folder / "spec" / "distortion" / "tt" / "command.log").write_text("\n".join(lines) + "\n")
    (folder / "spec" / "iip3" / "tt").mkdir(parents=True)
    (folder / "spec" / "iip3" / "tt" / "post.log").write_text(f"iip3_dbm = {transistors_dbm:.2f}\n")
    return folder


@pytest.mark.parametrize("model_dbm, transistors_dbm, words", [(-8.79, -9.42, "0.63 dB above"),
                                                               (-9.82, -8.91, "0.91 dB under")])
def test_linearity_states_the_side_of_the_model(tmp_path, model_dbm, transistors_dbm, words):
    text = "\n".join(records_doc.linearity(linearity_run(tmp_path, model_dbm, transistors_dbm)))
    assert f"| HG | 7 | {model_dbm - 0.3:.2f} dBm | M5, 75% |" in text
    assert f"| HG | 4 | {model_dbm:.2f} dBm | M5, 75% |" in text
    assert f"IIP3 = {transistors_dbm:.2f} dBm (HG, code 4)" in text and words in text


def test_linearity_gives_no_compression_and_no_lp(tmp_path):
    text = "\n".join(records_doc.linearity(linearity_run(tmp_path, -8.79, -9.42)))
    assert "-9.50 dBm" not in text
    assert "| LP |" not in text


def test_linearity_without_two_tones_fails(tmp_path):
    run = linearity_run(tmp_path, -8.79, -9.42)
    (run / "spec" / "iip3" / "tt" / "post.log").write_text("fund_dbm = -11.2\n")
    with pytest.raises(ValueError, match="iip3_dbm"):
        records_doc.linearity(run)
