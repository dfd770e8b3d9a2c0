import subprocess
import sys
from pathlib import Path

import pytest

from flow import route_report

SCRIPT = Path(__file__).resolve().parents[1] / "flow" / "route_report.py"
CASES = Path(__file__).resolve().parent / "cases"


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_three_violations_counted():
    with open(CASES / "route_drc_three.rpt") as report:
        assert route_report.count_violations(report) == 3


def test_empty_report_is_clean():
    assert route_report.count_violations([]) == 0


def test_figure_printed():
    result = run(CASES / "route_drc_three.rpt")
    assert result.returncode == 0
    assert result.stdout == "route_violations = 3\n"


def test_missing_report_fails(tmp_path):
    result = run(tmp_path / "5_route_drc.rpt")
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("text", [
    "[INFO DRT-0199]   Number of violations = 0.\n",
    "\tsrcs: net:net8 net:net13\nviolation type: Short\n",
])
def test_garbled_report_fails(tmp_path, text):
    path = tmp_path / "5_route_drc.rpt"
    path.write_text(text)
    result = run(path)
    assert result.returncode != 0
    assert result.stdout == ""
