# ==============================================================================
# test_thd.py  tests of the held-sample distortion script
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import thd  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "thd.py"
SAMPLES, CYCLES, FIRST = 32, 15, 15
AMPLITUDE = 0.802


def tone(harmonics=(), offset=0.0):
    """Held record of the -1 dBFS tone with harmonics given as (order, dBc, phase)."""
    phase = 2 * math.pi * CYCLES * np.arange(SAMPLES) / SAMPLES + 0.3
    values = offset + AMPLITUDE * np.sin(phase)
    for order, level_db, shift in harmonics:
        values += AMPLITUDE * 10 ** (level_db / 20) * np.sin(order * phase + shift)
    return values


def record_text(values, first=FIRST):
    rows = [f"{first + index} {value:.9g}" for index, value in enumerate(values)]
    return "sample held_v\n" + "\n".join(rows) + "\n"


def run(folder, text=None):
    if text is not None:
        (folder / "sampler_held.txt").write_text(text)
    environment = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)


def printed(done):
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.strip().split(" = ")
    assert name == "thd_db"
    return float(value)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_third_harmonic_at_minus_60_db(tmp_path):
    assert printed(run(tmp_path, record_text(tone([(3, -60, 1.1)])))) == pytest.approx(-60, abs=0.1)


def test_harmonic_of_twice_the_amplitude_reads_6_db_higher(tmp_path):
    level = -60 + 20 * math.log10(2)
    assert printed(run(tmp_path, record_text(tone([(3, level, 1.1)])))) == pytest.approx(-54, abs=0.1)


def test_folded_harmonics_add_in_power():
    harmonics = [(2, -66, 0.2), (3, -63, 2.0), (4, -75, -1.0), (5, -70, 0.7)]
    expected = 10 * math.log10(sum(10 ** (level / 10) for _, level, _ in harmonics))
    assert thd.thd_db(tone(harmonics, offset=0.6)) == pytest.approx(expected, abs=0.01)


def test_clean_tone_reads_far_below_any_limit():
    assert thd.thd_db(tone()) < -150


def test_tone_outside_the_harmonic_bins_is_not_counted():
    values = tone() + 1e-3 * np.sin(2 * math.pi * 6 * np.arange(SAMPLES) / SAMPLES)
    assert thd.thd_db(values) < -150


# ------------------------------------------------------------------------------
# Records that must fail
# ------------------------------------------------------------------------------

def test_missing_record_fails(tmp_path):
    assert run(tmp_path).returncode != 0


def test_missing_folder_variable_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0


def test_emptied_record_fails(tmp_path):
    assert run(tmp_path, "\n").returncode != 0


def test_truncated_record_fails(tmp_path):
    text = record_text(tone([(3, -60, 1.1)]))
    assert run(tmp_path, "\n".join(text.splitlines()[:-1]) + "\n").returncode != 0


def test_cut_line_fails(tmp_path):
    text = record_text(tone([(3, -60, 1.1)]))
    assert run(tmp_path, text.rsplit(" ", 1)[0] + "\n").returncode != 0


def replace_line(text, number, line):
    lines = text.splitlines()
    lines[number] = line
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("number, line", [
    (0, "sample held"),
    (6, "20 0.1x"),
    (6, "20 nan"),
    (6, "21 0.1"),
    (6, "20 0.1 0.2"),
])
def test_garbled_record_fails(tmp_path, number, line):
    text = replace_line(record_text(tone([(3, -60, 1.1)])), number, line)
    assert run(tmp_path, text).returncode != 0


def test_tone_in_the_wrong_bin_fails(tmp_path):
    values = AMPLITUDE * np.sin(2 * math.pi * 7 * np.arange(SAMPLES) / SAMPLES)
    assert run(tmp_path, record_text(values)).returncode != 0


def test_flat_record_fails(tmp_path):
    assert run(tmp_path, record_text(np.full(SAMPLES, 0.25))).returncode != 0
