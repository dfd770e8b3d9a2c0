import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import yield_sweep  # noqa: E402

# A wordline that steps to vdd at 0.5 ns and a current that does not fall with the bitline, so code 5
# alone opens a 1 ns window: 1000 * 10 uA * 1 ns / 20 fF = 500 mV.
TIMING = """vdd_v 1.2
t_wl_ns 0.5
bitline_shape 1 1 1 1 1 1 1 1 1
t_sae_ns 9 9 9 9 9 1.5 9 9
t_out_ns 0.25
c_bl_ff 20
i_read_ua 10 10
"""

# The wordline reaches 0.9 vdd at 1 ns and 0.99 vdd at 2 ns, and the current grows linearly from zero to
# full between those points: by SAE at 2.5 ns the cell has moved 0.5 ns + 0.5 ns of its full current,
# 500 mV again. A law taken from the wordline's 50% point (1 ns) would give 750 mV.
RAMP = TIMING.replace("t_wl_ns 0.5", "wordline_ns 1 1 1 1 1 1 1 1 1 1 2\nread_shape 0 0 0 0 0 0 0 0 0 0 1")
RAMP = RAMP.replace("t_sae_ns 9 9 9 9 9 1.5 9 9", "t_sae_ns 9 9 9 9 9 2.5 9 9")


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    target = tmp_path_factory.mktemp("model") / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "model_read_tb", "-o", str(target),
                    str(ROOT / "model/sram16x16_model.sv"), str(ROOT / "bench/model_read_tb.sv")], check=True)
    return target


def read_back(compiled, folder, params, word, expected=None):
    """Write word to row 1, read it at code 5, and return the model's figures."""
    (folder / "test.params").write_text(params)
    (folder / "test.sequence").write_text(f"1 1 {word:04x} {word:04x} 5\n"
                                          f"0 1 0000 {word if expected is None else expected:04x} 5\n")
    done = subprocess.run(["vvp", "-n", str(compiled), f"+params={folder / 'test.params'}",
                           f"+sequence={folder / 'test.sequence'}", "+en_rise=1"],
                          capture_output=True, text=True)
    return done, {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}


def test_access_is_sense_enable_plus_output(compiled, tmp_path):
    done, figures = read_back(compiled, tmp_path, TIMING, 0xFFFF)
    assert done.returncode == 0
    assert figures["model_access_ns"] == pytest.approx(1.75, abs=0.002)
    assert figures["model_errors"] == 0


@pytest.mark.parametrize("timing", [TIMING, RAMP], ids=["step", "ramp"])
@pytest.mark.parametrize("word, differential", [(0xFFFF, 500.0), (0x0000, -500.0)])
def test_differential_over_the_wordline_rise(compiled, tmp_path, timing, word, differential):
    done, figures = read_back(compiled, tmp_path, timing, word)
    assert done.returncode == 0
    assert figures["model_read0_dv_mv"] == pytest.approx(differential, abs=0.01)


@pytest.mark.parametrize("offset, word, errors", [
    (499, 0xFFFF, 0), (501, 0xFFFF, 1), (-499, 0x0000, 0), (-501, 0x0000, 1), (501, 0x0000, 0), (-501, 0xFFFF, 0)])
def test_offset_against_differential(compiled, tmp_path, offset, word, errors):
    done, figures = read_back(compiled, tmp_path, RAMP + f"offset_mv {offset}\n", word)
    assert done.returncode == 0
    assert figures["model_errors"] == errors


# Beyond 0.9 vdd the current falls linearly to zero at the rail, so the swing approaches it as
# 1080 + 120 * (1 - exp(-(free - 1080) / 120)) mV; a free swing of 1200 mV gives 1155.85 mV.
# At half current from 0.1 vdd down, 500 mV of free swing spends 120 * ln(2) / 0.5 = 166.36 mV on the
# first step and 240 mV on the second, and the rest moves the bitline at half rate: 286.82 mV.
@pytest.mark.parametrize("shape, current, differential", [
    ("1 1 1 1 1 1 1 1 1", 24, 1080 + 120 * (1 - math.exp(-1))),
    ("1 1 1 1 1 1 1 1 1", 2000, 1200.0),
    ("0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5", 10, 240 + 0.5 * (500 - 240 - 120 * math.log(2) / 0.5))])
def test_rail_limit(compiled, tmp_path, shape, current, differential):
    params = TIMING.replace("bitline_shape 1 1 1 1 1 1 1 1 1", f"bitline_shape {shape}")
    params = params.replace("i_read_ua 10 10", f"i_read_ua {current} {current}")
    done, figures = read_back(compiled, tmp_path, params, 0xFFFF)
    assert done.returncode == 0
    assert figures["model_read0_dv_mv"] == pytest.approx(differential, abs=0.01)


# With t_out taken at code 5, a latch input e times smaller than the reference read's 500 mV adds tau.
@pytest.mark.parametrize("offset, access", [
    (0, 1.75), (500 * (1 - 1 / math.e), 1.85), (-500 * (1 - 1 / math.e), 1.75 + 0.1 * math.log(500 / 816.06))])
def test_resolve_time_grows_as_the_input_shrinks(compiled, tmp_path, offset, access):
    params = TIMING.replace("t_out_ns 0.25", "t_out_ns 0.25 5\ntau_ns 0.1") + f"offset_mv {offset:.4f}\n"
    done, figures = read_back(compiled, tmp_path, params, 0xFFFF)
    assert done.returncode == 0
    assert figures["model_errors"] == 0
    assert figures["model_access_ns"] == pytest.approx(access, abs=0.002)


def test_input_at_the_offset_reads_unknown(compiled, tmp_path):
    (tmp_path / "test.params").write_text(TIMING + "offset_mv 500\nword 2 0000\n")
    (tmp_path / "test.sequence").write_text("1 1 ffff ffff 5\n0 2 0000 0000 5\n0 1 0000 ffff 5\n")
    done = subprocess.run(["vvp", "-n", str(compiled), f"+params={tmp_path / 'test.params'}",
                           f"+sequence={tmp_path / 'test.sequence'}", "+en_rise=1"], capture_output=True, text=True)
    assert done.returncode == 0
    assert "read 2 of row 1 gave xxxx" in done.stdout
    assert "model_errors = 1" in done.stdout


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
    assert figures["model_read0_dv_mv"] == 0


@pytest.mark.parametrize("text", ["t_wl_ns\n", "cell 16 0 1 1\n", "t_sae_ns 1 2 3\n", "bogus 1\n", "c_bl_ff 0\n",
                                  "wordline_ns 1 2 3\n", "read_shape 1 1\n", "bitline_shape 1\n", "t_out_ns 0.3 9\n",
                                  "wordline_ns 2 1 1 1 1 1 1 1 1 1 1\n"])
def test_garbled_parameter_file_fails(compiled, tmp_path, text):
    done, _ = read_back(compiled, tmp_path, TIMING + text, 0xFFFF)
    assert done.returncode != 0


def test_missing_parameter_file_fails(compiled, tmp_path):
    done = subprocess.run(["vvp", "-n", str(compiled), f"+params={tmp_path / 'none.params'}", "+sequence=x",
                           "+en_rise=1"], capture_output=True, text=True)
    assert done.returncode != 0


def test_sigma_standard_error():
    spread = yield_sweep.Spread([1.0, 3.0, 5.0])
    assert spread.sigma == pytest.approx(2.0)
    assert spread.error == pytest.approx(1.0)


def test_failing_bound():
    assert yield_sweep.bound(1.0, 1000) == pytest.approx(0.003)
    assert yield_sweep.bound(0.99, 1000) == pytest.approx(0.01)
