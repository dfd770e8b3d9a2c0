import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import rules

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"

RULES = {rule.name: rule for rule in rules.SPACING_RULES}


def write_cell(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, box in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def load_cell(path, boxes):
    return rules.load(write_cell(path, boxes))


# latch-up

def nplus(left):
    return rules.ACTIV, (left, 0.0, left + 1.0, 1.0)


def tie():
    return [(rules.ACTIV, (-1.0, 0.0, 0.0, 1.0)), (rules.PSD, (-1.2, -0.2, 0.2, 1.2))]


@pytest.mark.parametrize("distance, violations", [(15.0, 0), (25.0, 1)])
def test_latchup_distance(tmp_path, distance, violations):
    layout = load_cell(tmp_path / "cell.gds", tie() + [nplus(distance - 1.0)])
    result = rules.latchup(layout)
    assert result.violations == violations
    assert f"farthest N+ {distance:.3f} um" in result.summary


def test_latchup_picks_farthest_area(tmp_path):
    for order in ([12.0, 18.0], [18.0, 12.0]):
        areas = [nplus(distance - 1.0) for distance in order]
        layout = load_cell(tmp_path / "cell.gds", tie() + areas)
        assert "farthest N+ 18.000 um" in rules.latchup(layout).summary


def test_latchup_ignores_ties_in_nwell(tmp_path):
    nwell = (rules.NWELL, (-2.0, -1.0, 1.0, 2.0))
    layout = load_cell(tmp_path / "cell.gds", tie() + [nwell, nplus(4.0)])
    result = rules.latchup(layout)
    assert result.violations == 1
    assert "no substrate tie" in result.summary


def test_latchup_ignores_nplus_in_nwell(tmp_path):
    nwell = (rules.NWELL, (20.0, -1.0, 30.0, 2.0))
    layout = load_cell(tmp_path / "cell.gds", tie() + [nwell, nplus(24.0)])
    assert rules.latchup(layout).violations == 0


# wide-line spacing

def lines(rule, left_width, right_width, space, run=None):
    length = 2 * rule.run + 1.0
    run = run or length
    return [
        (rule.layer, (-left_width, 0.0, 0.0, length)),
        (rule.layer, (space, 0.0, space + right_width, run)),
    ]


def load_lines(path, boxes):
    return load_cell(path, tie() + boxes)


CASES = {
    # rule: wide width, narrow width, space just under the rule
    "M1.e": (0.4, 0.3, 0.215),
    "M1.f": (12.0, 10.0, 0.595),
    "M2.e": (0.5, 0.39, 0.235),
    "M2.f": (12.0, 10.0, 0.595),
    "M3.e": (0.5, 0.39, 0.235),
    "M3.f": (12.0, 10.0, 0.595),
    "M4.e": (0.5, 0.39, 0.235),
    "M4.f": (12.0, 10.0, 0.595),
    "M5.e": (0.5, 0.39, 0.235),
    "M5.f": (12.0, 10.0, 0.595),
    "TM2.bR": (6.0, 5.0, 4.995),
}


def test_every_rule_has_cases():
    assert set(CASES) == set(RULES)


@pytest.mark.parametrize("name", CASES)
def test_wide_line_at_space_passes(tmp_path, name):
    rule = RULES[name]
    wide, narrow, _ = CASES[name]
    layout = load_lines(tmp_path / "cell.gds", lines(rule, wide, narrow, rule.space))
    result = rules.wide_spacing(layout, rule)
    assert result.violations == 0
    assert f"smallest space {rule.space:.3f} um" in result.summary


@pytest.mark.parametrize("name", CASES)
def test_wide_line_under_space_fails(tmp_path, name):
    rule = RULES[name]
    wide, narrow, under = CASES[name]
    for left, right in ((wide, narrow), (narrow, wide)):
        layout = load_lines(tmp_path / "cell.gds", lines(rule, left, right, under))
        result = rules.wide_spacing(layout, rule)
        assert result.violations == 1
        assert f"smallest space {under:.3f} um" in result.summary


@pytest.mark.parametrize("name", CASES)
def test_narrow_lines_pass(tmp_path, name):
    rule = RULES[name]
    _, narrow, under = CASES[name]
    layout = load_lines(tmp_path / "cell.gds", lines(rule, narrow, narrow, under))
    result = rules.wide_spacing(layout, rule)
    assert result.violations == 0
    assert "no line wider than" in result.summary


@pytest.mark.parametrize("name", CASES)
def test_run_at_limit_passes(tmp_path, name):
    rule = RULES[name]
    wide, narrow, under = CASES[name]
    boxes = lines(rule, wide, narrow, under, run=rule.run)
    assert rules.wide_spacing(load_lines(tmp_path / "cell.gds", boxes), rule).violations == 0

    boxes = lines(rule, wide, narrow, under, run=rule.run + 0.01)
    assert rules.wide_spacing(load_lines(tmp_path / "cell.gds", boxes), rule).violations == 1


def test_spacing_picks_smallest_space(tmp_path):
    rule = RULES["M1.e"]
    for near, far in ((0.23, 0.25), (0.25, 0.23)):
        boxes = lines(rule, 0.4, 0.3, far)
        boxes.append((rule.layer, (-0.4 - near - 0.3, 0.0, -0.4 - near, 3.0)))
        result = rules.wide_spacing(load_lines(tmp_path / "cell.gds", boxes), rule)
        assert result.violations == 0
        assert "smallest space 0.230 um" in result.summary


# command line

def clean_cell(path):
    return write_cell(path, tie() + [nplus(5.0)] + lines(RULES["M1.e"], 0.4, 0.3, 0.3))


def failing_cell(path):
    return write_cell(path, tie() + [nplus(5.0)] + lines(RULES["M1.e"], 0.4, 0.3, 0.2))


def test_command_line(tmp_path):
    run = subprocess.run(
        [sys.executable, str(SCRIPT), clean_cell(tmp_path / "clean.gds")],
        capture_output=True,
        text=True,
    )
    assert run.returncode == 0, run.stderr
    passed = [line for line in run.stdout.splitlines() if ": 0 violations" in line]
    assert len(passed) == 1 + len(rules.SPACING_RULES)
    idle = [name for name in RULES if name != "M1.e"]
    assert f"  nothing to measure: {', '.join(idle)}" in run.stdout.splitlines()


def test_report_names_idle_rules(tmp_path, capsys):
    boxes = tie() + [nplus(5.0)]
    for name in ("M1.e", "TM2.bR"):
        boxes += lines(RULES[name], *CASES[name][:2], RULES[name].space)
    assert rules.main([write_cell(tmp_path / "cell.gds", boxes)]) == 0
    report = capsys.readouterr().out.splitlines()
    idle = [name for name in RULES if name not in ("M1.e", "TM2.bR")]
    assert report[-1] == f"  nothing to measure: {', '.join(idle)}"

    metal = tie() + [nplus(5.0)] + [(RULES[name].layer, (0.0, 0.0, 12.0, 60.0)) for name in RULES]
    assert rules.main([write_cell(tmp_path / "wide.gds", metal)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "  nothing to measure: none"


def test_any_failing_file_fails(tmp_path):
    clean = clean_cell(tmp_path / "clean.gds")
    failing = failing_cell(tmp_path / "failing.gds")
    assert rules.main([clean]) == 0
    assert rules.main([clean, failing]) != 0
    assert rules.main([failing, clean]) != 0


def test_bad_files_are_errors(tmp_path):
    clean = clean_cell(tmp_path / "clean.gds")
    junk = tmp_path / "junk.gds"
    junk.write_text("not a stream")
    empty = tmp_path / "empty.gds"
    db.Layout().write(str(empty))
    metal_only = write_cell(tmp_path / "metal.gds", lines(RULES["M1.e"], 0.4, 0.3, 0.3))

    for path in (tmp_path / "missing.gds", junk, empty, metal_only):
        with pytest.raises(rules.LayoutError):
            rules.load(str(path))
        assert rules.main([clean, str(path)]) != 0
        assert rules.main([str(path), clean]) != 0
