"""Suklat tests of the model's comparison with the offset bench's samples."""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))

import model_samples  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(HERE), "scripts", "model_samples.py")
MODEL_LOG = """fast: tau_ps = 40.00, t_int_ps = 250.0, g_int = 10, gain = 3.300, noise_mv = 0.4000, lsb_mv = 0.1500, span_mv = 38/38
slow: tau_ps = 40.00, t_int_ps = 250.0, g_int = 10, gain = 3.900, noise_mv = 0.5000, lsb_mv = 0.2000, span_mv = 40/40
memory_fast_mv = 0.0600
memory_slow_mv = -0.0400
"""


def sample_log(raw_fast, code_fast, residual_fast, raw_slow=-1.1, code_slow=-5, residual_slow=0.12):
    return (f"code_fast = {code_fast}\ncode_slow = {code_slow}\nraw_fast_mv = {raw_fast}\n"
            f"raw_slow_mv = {raw_slow}\nresidual_fast_mv = {residual_fast}\nresidual_slow_mv = {residual_slow}\n")


def make_run(root, samples, model_log=MODEL_LOG):
    for corner in model_samples.CORNERS:
        folder = root / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(model_log)
        for number, text in enumerate(samples, start=1):
            folder = root / "spec" / "offset" / f"{corner}_sample_{number}"
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(text)
    return str(root)


def test_a_known_threshold_gives_its_code_and_ramp_residual():
    code, residual = model_samples.predicted(1.0e-3, 0.15e-3, 0.06e-3)
    assert code == 6
    assert residual == pytest.approx(0.13e-3, abs=1e-9)
    code, residual = model_samples.predicted(-1.0e-3, 0.15e-3, 0.06e-3)
    assert code == -6
    assert residual == pytest.approx(0.07e-3, abs=1e-9)


def test_a_wider_lsb_halves_the_code():
    assert model_samples.predicted(1.2e-3, 0.15e-3, 0.0)[0] == 8
    assert model_samples.predicted(1.2e-3, 0.30e-3, 0.0)[0] == 4


def test_compare_reads_each_sample_and_range(tmp_path):
    folder = make_run(tmp_path, [sample_log(1.0, 6, 0.15), sample_log(-0.5, -3, 0.05)])
    rows = model_samples.compare(folder, "typical")
    assert [(row[0], row[1]) for row in rows] == [("fast", 1), ("slow", 1), ("fast", 2), ("slow", 2)]
    fast = rows[0]
    assert fast[3] == 6 and fast[4] == 6
    assert fast[5] == pytest.approx(0.15e-3) and fast[6] == pytest.approx(0.13e-3, abs=1e-9)
    slow = rows[1]
    # slow: raw -1.1 mV, LSB 0.2 mV, memory -0.04 mV: code -5, centre -0.1 mV, ramp |-0.1 - 0.02|
    assert slow[4] == -5 and slow[6] == pytest.approx(0.12e-3, abs=1e-9)


def test_a_missing_figure_or_model_log_fails(tmp_path):
    broken = sample_log(1.0, 6, 0.15).replace("code_fast = 6\n", "")
    folder = make_run(tmp_path / "a", [broken])
    with pytest.raises(model_samples.SampleError, match="code_fast"):
        model_samples.compare(folder, "typical")
    folder = make_run(tmp_path / "b", [sample_log(1.0, 6, 0.15)], model_log="memory_fast_mv = 0.1\n")
    with pytest.raises(model_samples.SampleError, match="LSB or memory"):
        model_samples.compare(folder, "typical")
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none")], capture_output=True, text=True)
    assert result.returncode == 1 and "model_samples:" in result.stderr


def test_the_command_prints_the_worst_difference(tmp_path):
    folder = make_run(tmp_path, [sample_log(1.0, 6, 0.25)])
    result = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    # fast: 0.25 measured against 0.13 predicted; slow: 0.12 against 0.12
    assert "model_residual_error_mv_typical = 0.120" in result.stdout
