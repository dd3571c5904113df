# ==============================================================================
# test_sigma_bounds.py   pooled channel sigma of sigma_bounds.py
# ==============================================================================

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import sigma_bounds  # noqa: E402


def write_run(folder, samples, log="post.log"):
    for number, values in enumerate(samples, start=1):
        sample = folder / "spec" / "mux_offset" / f"ss_hot_sample_{number}"
        sample.mkdir(parents=True)
        text = "".join(f"offset_ch{channel}_mv = {value}\n" for channel, value in enumerate(values) if value is not None)
        (sample / log).write_text("run header\n" + text)


def pooled_line(capsys):
    lines = capsys.readouterr().out.splitlines()
    return lines[1].split()


# Each sample's channels sit at +-a about their own mean, so the pooled variance
# is 4 a^2 / 3 a sample and a common shift of a sample drops out.

def test_pooled_sigma_known_answer(tmp_path, capsys):
    samples = [[0.3 + shift, -0.3 + shift, 0.3 + shift, -0.3 + shift] for shift in (0.0, 5.0, -2.0, 1.0)]
    write_run(tmp_path, samples)
    assert sigma_bounds.main(tmp_path, "mux_offset", ["offset_ch*_mv"]) == 0
    fields = pooled_line(capsys)
    assert int(fields[2]) == 4 and int(fields[3]) == 0
    assert float(fields[5]) == pytest.approx(0.3 * math.sqrt(4 / 3), abs=1e-4)
    assert float(fields[6]) < float(fields[5]) < float(fields[7])


def test_pooled_sigma_reads_run_log(tmp_path, capsys):
    write_run(tmp_path, [[1.0, -1.0, 0.0, 0.0], [0.0, 0.0, 2.0, -2.0]], log="run.log")
    assert sigma_bounds.main(tmp_path, "mux_offset", ["offset_ch*_mv"]) == 0
    assert float(pooled_line(capsys)[5]) == pytest.approx(math.sqrt(10 / 6), abs=1e-4)


def test_missing_channel_fails(tmp_path, capsys):
    write_run(tmp_path, [[0.1, -0.1, 0.2, -0.2], [0.1, None, 0.2, -0.2], [0.3, -0.1, 0.0, -0.2]])
    assert sigma_bounds.main(tmp_path, "mux_offset", ["offset_ch*_mv"]) == 1
    fields = pooled_line(capsys)
    assert int(fields[2]) == 2 and int(fields[3]) == 1


def test_garbled_values_fail(tmp_path, capsys):
    write_run(tmp_path, [["nan?", "x", "0.1", "0.2"], ["--", "", "0.1", "0.2"]])
    assert sigma_bounds.main(tmp_path, "mux_offset", ["offset_ch*_mv"]) == 1
    assert "too few samples" in capsys.readouterr().out


def test_no_samples_fails(tmp_path):
    with pytest.raises(SystemExit):
        sigma_bounds.main(tmp_path, "mux_offset", ["offset_ch*_mv"])
