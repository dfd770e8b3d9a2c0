from pathlib import Path

import pytest

from measure import characterize_record as record

CASES = Path(__file__).resolve().parent / "cases" / "characterize"
CONFIG = Path(__file__).resolve().parents[1] / "bench" / "characterize.toml"


def parse(name, bench, corner="tt", edit=None):
    text = (CASES / name).read_text()
    if edit:
        text = edit(text)
    return record.parse_log(text, bench, corner, name)


def full_set(folder):
    """The three tt logs copied to every corner of their bench."""
    for bench, (corners, _) in record.BENCHES.items():
        text = (CASES / f"{bench}.tt.log").read_text()
        for corner in corners:
            (folder / f"{bench}.{corner}.log").write_text(text.replace(f"{bench} tt:", f"{bench} {corner}:"))


def test_pin_cap_figures():
    run = parse("pin_cap.tt.log", "pin_cap")
    assert run["figures"]["clk_ff"] == pytest.approx(8.142)
    assert run["figures"]["d15_ff"] == pytest.approx(2.2814)
    assert run["cpu_s"] == pytest.approx(117.62)
    assert run["extracted"] == ["column"]
    assert "input_latch" in run["schematic"]


def test_idle_and_leakage_figures():
    idle = parse("idle_current.tt.log", "idle_current")
    assert idle["figures"]["en_high_reading_ua"] == pytest.approx(136.48)
    leakage = parse("leakage.tt.log", "leakage")
    assert leakage["figures"]["macro_na"] == pytest.approx(178.25)


def test_unparsed_line_fails():
    with pytest.raises(record.RecordError, match="cannot parse the line"):
        parse("unparsed_line.log", "leakage")


def test_missing_figure_fails():
    with pytest.raises(record.RecordError, match="no figure en_high_reading_ua"):
        parse("missing_figure.log", "idle_current")


def test_figure_of_another_corner_fails():
    with pytest.raises(record.RecordError, match="cannot parse the line"):
        parse("leakage.tt.log", "leakage", corner="ff")


@pytest.mark.parametrize("old, new, message", [
    ("exit status: 0", "exit status: 1", "exited with 1"),
    ("cpu time:", "user time:", "cannot parse the line"),
    ("macro_na=178.25", "macro_na=0.1..178.25", "not a single number"),
    ("macro_na=178.25", "macro_na=", "cannot parse the item"),
    ("macro_na=178.25", "macro_na=nan", "cannot parse the item"),
])
def test_broken_leakage_log_fails(old, new, message):
    with pytest.raises(record.RecordError, match=message):
        parse("leakage.tt.log", "leakage", edit=lambda text: text.replace(old, new))


def test_missing_lines_fail():
    for prefix in ["command:", "cpu time:", "exit status:", "netlist:", "leakage tt:"]:
        def drop(text):
            return "\n".join(line for line in text.splitlines() if not line.startswith(prefix))
        with pytest.raises(record.RecordError):
            parse("leakage.tt.log", "leakage", edit=drop)


def test_wrong_output_bits_fail():
    with pytest.raises(record.RecordError, match="output bits wrong"):
        parse("idle_current.tt.log", "idle_current", edit=lambda text: text.replace("errors=0", "errors=3"))


def test_record_written(tmp_path):
    full_set(tmp_path)
    output = tmp_path / "characterize.rst"
    assert record.main([str(tmp_path), "--config", str(CONFIG), "--output", str(output)]) == 0
    text = output.read_text()
    assert "   * - CODE[2]\n     - 2.28\n" in text
    assert "   * - EN high, clock stopped low\n     - 5.74\n" in text
    assert "signoff sim bench/characterize.toml leakage --corner tt" in text


def test_missing_corner_writes_nothing(tmp_path):
    full_set(tmp_path)
    (tmp_path / "idle_current.ss_hot.log").unlink()
    output = tmp_path / "characterize.rst"
    assert record.main([str(tmp_path), "--config", str(CONFIG), "--output", str(output)]) == 1
    assert not output.exists()
