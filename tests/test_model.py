import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import yield_sweep  # noqa: E402

# code 5 alone opens a 1 ns window after the wordline, so every cell gives 1000 * 10 uA * 1 ns / 20 fF = 500 mV
TIMING = """t_wl_ns 0.5
t_sae_ns 9 9 9 9 9 1.5 9 9
t_out_ns 0.25
c_bl_ff 20
i_read_ua 10 10
"""


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    target = tmp_path_factory.mktemp("model") / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "model_read_tb", "-o", str(target),
                    str(ROOT / "model/sram16x16_model.sv"), str(ROOT / "bench/model_read_tb.sv")], check=True)
    return target


def read_back(compiled, folder, params, word, expected=None):
    """Write word to row 1, read it at code 5, and return the model's figures."""
    (folder / "test.params").write_text(params)
    (folder / "test.sequence").write_text(f"1 1 {word:04x} {word:04x}\n0 1 0000 {word if expected is None else expected:04x}\n")
    done = subprocess.run(["vvp", "-n", str(compiled), f"+params={folder / 'test.params'}",
                           f"+sequence={folder / 'test.sequence'}", "+code=5", "+en_rise=1"],
                          capture_output=True, text=True)
    return done, {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}


def test_access_is_sense_enable_plus_output(compiled, tmp_path):
    done, figures = read_back(compiled, tmp_path, TIMING, 0xFFFF)
    assert done.returncode == 0
    assert figures["model_access_ns"] == pytest.approx(1.75, abs=0.002)
    assert figures["model_errors"] == 0


@pytest.mark.parametrize("offset, word, errors", [
    (499, 0xFFFF, 0), (501, 0xFFFF, 1), (-499, 0x0000, 0), (-501, 0x0000, 1), (501, 0x0000, 0), (-501, 0xFFFF, 0)])
def test_offset_against_differential(compiled, tmp_path, offset, word, errors):
    done, figures = read_back(compiled, tmp_path, TIMING + f"offset_mv {offset}\n", word)
    assert done.returncode == 0
    assert figures["model_errors"] == errors


def test_weak_side_fails_only_holding_its_value(compiled, tmp_path):
    weak = TIMING + "offset_mv 3 100\ncell 1 3 10 1\n"
    done, figures = read_back(compiled, tmp_path, weak, 0xFFFF)
    assert figures["model_errors"] == 1
    done, figures = read_back(compiled, tmp_path, weak, 0xFFFF, expected=0xFFF7)
    assert figures["model_errors"] == 0
    done, figures = read_back(compiled, tmp_path, weak, 0x0000)
    assert figures["model_errors"] == 0


def test_wordline_after_sense_enable_gives_no_differential(compiled, tmp_path):
    late = TIMING.replace("t_wl_ns 0.5", "t_wl_ns 2.0") + "offset_mv -0.1\n"
    done, figures = read_back(compiled, tmp_path, late, 0x0000, expected=0xFFFF)
    assert figures["model_errors"] == 0


@pytest.mark.parametrize("text", ["t_wl_ns\n", "cell 16 0 1 1\n", "t_sae_ns 1 2 3\n", "bogus 1\n", "c_bl_ff 0\n"])
def test_garbled_parameter_file_fails(compiled, tmp_path, text):
    done, _ = read_back(compiled, tmp_path, TIMING + text, 0xFFFF)
    assert done.returncode != 0


def test_missing_parameter_file_fails(compiled, tmp_path):
    done = subprocess.run(["vvp", "-n", str(compiled), f"+params={tmp_path / 'none.params'}", "+sequence=x", "+code=5",
                           "+en_rise=1"], capture_output=True, text=True)
    assert done.returncode != 0


def test_sigma_standard_error():
    spread = yield_sweep.Spread([1.0, 3.0, 5.0])
    assert spread.sigma == pytest.approx(2.0)
    assert spread.error == pytest.approx(1.0)


def test_failing_bound():
    assert yield_sweep.bound(1.0, 1000) == pytest.approx(0.003)
    assert yield_sweep.bound(0.99, 1000) == pytest.approx(0.01)
