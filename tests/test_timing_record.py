import shutil
from pathlib import Path

import pytest

from measure import timing_record as record

CASES = Path(__file__).parent / "cases" / "timing"
CODE = {"setup_hold_code": record.SETUP_HOLD["setup_hold_code"]}
NAMES = [name for search in CODE["setup_hold_code"] for name in record.search_names(search)]


def place(folder, corner, bench, log, time="pass.time"):
    runs = folder / corner / bench / "spec" / bench / corner
    runs.mkdir(parents=True)
    shutil.copy(CASES / log, runs / "run.log")
    shutil.copy(CASES / "cells.spice", runs / "cells.spice")
    (runs / "run.sp").write_text(f"* run at {corner}, 1.08 V, 0 C, res wcs, cap wcs, hbt wcs\n")
    shutil.copy(CASES / time, folder / corner / f"{bench}.time")
    (folder / corner / f"{bench}.log").write_text(
        f"signoff sim {record.CONFIG} {bench} --corner {corner} --out {folder / corner / bench}\n")


def build(folder):
    return record.build(folder, CODE, ["ss"], [3.0, 1.0], [5], revision="0000000")


def test_search_known_answer():
    figures, trials = record.parse_log((CASES / "code_ss.log").read_text(), "case", NAMES)
    setup = record.search_result(CODE["setup_hold_code"][0], figures, trials, "case")
    hold = record.search_result(CODE["setup_hold_code"][1], figures, trials, "case")
    assert (setup.pass_ps, setup.fail_ps, setup.step_ps, setup.bracket_ps) == (20.063, -299.94, 320, (640, -640))
    assert (hold.pass_ps, hold.fail_ps, hold.trials) == (289.8, -30.12, 4)


def test_write_search_read_back():
    searches = record.SETUP_HOLD["setup_hold_d"]
    names = [name for search in searches for name in record.search_names(search)]
    figures, trials = record.parse_log((CASES / "d_ss.log").read_text(), "case", names)
    assert record.search_result(searches[0], figures, trials, "case").pass_ps == 20.281
    with pytest.raises(record.RecordError, match="read back at the passing margin of 320 ps failed"):
        record.search_result(searches[1], figures, trials, "case")


def test_unbracketed_search_raises():
    figures, trials = record.parse_log((CASES / "unbracketed.log").read_text(), "case", NAMES)
    with pytest.raises(record.RecordError, match="both ends pass"):
        record.search_result(CODE["setup_hold_code"][0], figures, trials, "case")


def test_garbled_trial_line_raises():
    with pytest.raises(record.RecordError, match="cannot read the trial line"):
        record.parse_log((CASES / "garbled.log").read_text(), "case", NAMES)


@pytest.mark.parametrize("line", ["code_hold_ps = nan", "code_hold_ps = ", "code_hold_ps = 12 ps"])
def test_unreadable_figure_raises(line):
    text = (CASES / "code_ss.log").read_text().replace("code_hold_ps = 289.8", line)
    with pytest.raises(record.RecordError):
        record.parse_log(text, "case", NAMES)


def test_missing_figure_raises():
    text = (CASES / "code_ss.log").read_text().replace("code_hold_step_ps = 320\n", "")
    with pytest.raises(record.RecordError, match="no figure code_hold_step_ps"):
        record.parse_log(text, "case", NAMES)


def test_figure_against_trials_raises():
    text = (CASES / "code_ss.log").read_text().replace("code_setup_ps = 20.063", "code_setup_ps = 0")
    figures, trials = record.parse_log(text, "case", NAMES)
    with pytest.raises(record.RecordError, match="the trials give"):
        record.search_result(CODE["setup_hold_code"][0], figures, trials, "case")


def test_record_tables(tmp_path):
    place(tmp_path, "ss", "setup_hold_code", "code_ss.log")
    place(tmp_path, "ss", "late_en", "late_en.log")
    text = build(tmp_path)
    assert "   * - CODE[2:0]\n     - 20\n     - 290\n" in text
    assert "     - 4.540\n     - 0.688\n     - 3.704\n     - 1.278\n     - 0\n" in text
    assert "extracted column slices" in text and "input_latch, timing_control" in text


def test_missing_corner_raises(tmp_path):
    place(tmp_path, "ss", "late_en", "late_en.log")
    with pytest.raises(record.RecordError, match="is missing"):
        build(tmp_path)


def test_failed_run_raises(tmp_path):
    place(tmp_path, "ss", "setup_hold_code", "code_ss.log", time="failed.time")
    place(tmp_path, "ss", "late_en", "late_en.log")
    with pytest.raises(record.RecordError, match="exit status 1"):
        build(tmp_path)


def test_main_exits_non_zero(tmp_path, capsys):
    assert record.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
