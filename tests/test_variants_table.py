# ==============================================================================
# test_variants_table.py    table of the lane's variant runs
# ==============================================================================

import pytest

from microburst import variants


def run_text(prefix, index, errors=0, margin=0.2149, centre=-2.96, agreement=0.2, offset=None):
    lines = [f"lane: {prefix} runs variant {index} (victim seed 0x61)",
             f"{prefix}_prbs_errors = {errors}", f"{prefix}_resume_errors = 0",
             f"{prefix}_sampling_margin_ui = {margin}", f"{prefix}_centre_offset_ps = {centre}",
             f"{prefix}_margin_agreement_pct = {agreement}"]
    if offset is not None:
        lines.append(f"{prefix}_offset_mv = {offset}")
    return "\n".join(lines) + "\n"


def test_rows_known_answer():
    text = run_text("v7", 7) + run_text("v7_offset", 7, margin=0.146, centre=-0.66, agreement=14.0, offset=6.8)
    rows = variants.variant_rows(text, "ss")
    assert [row["stimulus"] for row in rows] == ["v7", "v7_offset"]
    assert rows[0]["sampling_margin_ui"] == pytest.approx(0.2149) and rows[0]["offset_mv"] == 0.0
    assert rows[1]["centre_offset_ps"] == pytest.approx(-0.66) and rows[1]["offset_mv"] == pytest.approx(6.8)
    table = variants.table(rows).splitlines()
    assert table[1].split()[:3] == ["ss", "v7", "0"] and "+6.80" in table[2]


def test_a_run_without_its_margin_fails():
    text = run_text("v7", 7) + "lane: v10 runs variant 10 (victim seed 0x04)\nv10_prbs_errors = 0\nv10_resume_errors = 0\n"
    with pytest.raises(ValueError, match="ss v10 printed no sampling_margin_ui"):
        variants.variant_rows(text, "ss")


def test_a_log_of_no_variant_run_fails():
    with pytest.raises(ValueError, match="names no variant run"):
        variants.variant_rows("prbs_errors = 0\n", "tt")


def test_main_fails_on_bit_errors_and_on_a_missing_log(tmp_path, capsys):
    good, bad = tmp_path / "good.log", tmp_path / "bad.log"
    good.write_text(run_text("v0", 0))
    bad.write_text(run_text("v7", 7, errors=3))
    assert variants.main(["tt", str(good)]) == 0
    assert variants.main(["tt", str(good), "ff", str(bad)]) == 1
    assert "bit errors in ff v7" in capsys.readouterr().err
    assert variants.main(["tt", str(tmp_path / "none.log")]) == 1
    assert variants.main(["tt"]) == 2


def test_vref_run_row():
    text = ("lane: vref10 runs the committed stimulus with vref 10 mV high\nvref10_vref_shift_mv = 10.0\n"
            "vref10_prbs_errors = 0\nvref10_resume_errors = 0\nvref10_sampling_margin_ui = 0.068\n"
            "vref10_centre_offset_ps = 7.3\nvref10_margin_agreement_pct = 107\n") + run_text("v7", 7)
    rows = variants.variant_rows(text, "ss")
    assert [row["stimulus"] for row in rows] == ["vref10", "v7"]
    assert rows[0]["vref_shift_mv"] == pytest.approx(10.0) and "vref_shift_mv" not in rows[1]
    assert rows[0]["centre_offset_ps"] == pytest.approx(7.3)
    assert "+10.0" in variants.table(rows).splitlines()[1]
