# ==============================================================================
# test_figures.py  tests of the bench figure script
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import figures  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "figures.py"
VDD, PERIOD = 1.2, 62.5e-9
LSB = 1.8 / 1024


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def run(tmp_path, mode, capture):
    environment = {"SIGNOFF_VDD": "1.2", "SIGNOFF_FCLK": "16e6", "SIGNOFF_VREFP": "1.05", "SIGNOFF_VREFN": "0.15",
                   "SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(SCRIPT), mode, str(capture)], capture_output=True, text=True, env=environment)


# ------------------------------------------------------------------------------
# Trip point
# ------------------------------------------------------------------------------

def trip_capture(trip_mv, steps=40, trim=0x5A, cycles=3):
    """Reset released half a cycle before an edge, CAL_DONE after `cycles` edges, then a ramp from -2 to +2 mV."""
    time = np.arange(0, (steps + 8) * PERIOD, 0.5e-9)
    clock = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    rst_n = np.where(time > 0.5 * PERIOD, VDD, 0.0)
    cal_done = np.where(time > (cycles + 0.02) * PERIOD, VDD, 0.0)
    strobe = np.where(time > 4 * PERIOD, clock, 0.0)
    ramp = -2e-3 + 4e-3 * np.clip((time - 4 * PERIOD) / (steps * PERIOD), 0, 1)
    # The plates sit 0.1 mV above the ideal ramp, as a kickback offset would put them.
    vdiff = ramp + 1e-4
    # The decision taken at each rising edge holds until the next one.
    edge_time = np.floor(time / PERIOD) * PERIOD
    held = -2e-3 + 4e-3 * np.clip((edge_time - 4 * PERIOD - 1e-9) / (steps * PERIOD), 0, 1) + 1e-4
    dec = np.where((held > trip_mv * 1e-3) & (time > 4 * PERIOD), VDD, 0.0)
    columns = {"time": time, "clk": clock, "rst_n": rst_n, "strobe": strobe, "dec": dec,
               "cal_done": cal_done, "vdiff": vdiff, "ramp": ramp}
    columns |= {f"t{bit}": np.full_like(time, VDD * ((trim >> bit) & 1)) for bit in range(8)}
    return columns


@pytest.mark.parametrize("trip_mv", [0.7, -1.3])
def test_trip_point_is_found_with_its_sign(tmp_path, trip_mv):
    done = run(tmp_path, "trip", write(tmp_path / "capture.txt", trip_capture(trip_mv)))
    assert done.returncode == 0, done.stderr
    value = float(done.stdout.split("residual_mv =")[1].split()[0])
    assert abs(value - trip_mv) < 0.06


def test_cycles_and_trim_code(tmp_path):
    done = run(tmp_path, "trip", write(tmp_path / "capture.txt", trip_capture(0.2, trim=0xB4, cycles=3)))
    assert done.returncode == 0, done.stderr
    assert "cycles = 3" in done.stdout
    assert "trim_code = 180" in done.stdout


def test_falling_ramp_fails(tmp_path):
    columns = trip_capture(0.2)
    columns["ramp"] = -columns["ramp"]
    assert run(tmp_path, "trip", write(tmp_path / "capture.txt", columns)).returncode != 0


def test_trip_point_between_last_zero_and_first_one():
    assert figures.trip_point(np.array([-1.0, 0.0, 1.0, 2.0]), [0, 0, 1, 1]) == pytest.approx(0.5)
    assert figures.trip_point(np.array([-1.0, 0.0, 1.0, 2.0]), [0, 1, 1, 1]) == pytest.approx(-0.5)


def test_ramp_that_never_crosses_fails():
    with pytest.raises(figures.CaptureError):
        figures.trip_point(np.array([-1.0, 0.0, 1.0]), [1, 1, 1])
    with pytest.raises(figures.CaptureError):
        figures.trip_point(np.array([-1.0, 0.0, 1.0]), [0, 0, 0])


# ------------------------------------------------------------------------------
# Conversions
# ------------------------------------------------------------------------------

def conversion_capture(pairs):
    """One conversion every 16 periods; DOUT and DOUT_VALID change at cycle 15."""
    time = np.arange(0, (len(pairs) + 1) * 16 * PERIOD, 1e-9)
    columns = {"time": time, "valid": np.zeros_like(time), "vin": np.zeros_like(time)}
    columns |= {f"d{bit}": np.zeros_like(time) for bit in range(10)}
    for number, (vin, code) in enumerate(pairs):
        start, done = number * 16 * PERIOD, (number * 16 + 15) * PERIOD
        columns["vin"][time >= start] = vin
        pulse = (time >= done) & (time < done + PERIOD)
        columns["valid"][pulse] = VDD
        later = time >= done
        for bit in range(10):
            columns[f"d{bit}"][later] = VDD * ((code >> bit) & 1)
    return columns


def test_codes_are_read_with_their_inputs(tmp_path):
    pairs = [(-0.8, 56), (-0.4, 284), (0.0, 512), (0.4, 739), (0.8, 967)]
    found = figures.codes(conversion_capture(pairs), VDD, PERIOD)
    assert found == [(pytest.approx(vin), code) for vin, code in pairs]


def test_code_error_takes_the_worst_in_either_order():
    ideal = lambda vin: 511.5 + vin / LSB
    first = [(0.4, round(ideal(0.4)) + 3), (-0.4, round(ideal(-0.4)))]
    assert figures.code_error(first, LSB) == pytest.approx(abs(first[0][1] - ideal(0.4)))
    assert figures.code_error(first[::-1], LSB) == pytest.approx(abs(first[0][1] - ideal(0.4)))
    # A code that is low by two is as bad as one that is high by two.
    assert figures.code_error([(0.0, 510)], LSB) == pytest.approx(1.5)
    assert figures.code_error([(0.0, 513)], LSB) == pytest.approx(1.5)


def test_dc_figure_from_a_capture(tmp_path):
    pairs = [(-0.8, 57), (-0.4, 284), (0.0, 512), (0.4, 739), (0.8, 966)]
    done = run(tmp_path, "dc", write(tmp_path / "capture.txt", conversion_capture(pairs)))
    assert done.returncode == 0, done.stderr
    worst = max(abs(code - 511.5 - vin / LSB) for vin, code in pairs)
    assert float(done.stdout.split("code_error_lsb =")[1]) == pytest.approx(worst, abs=2e-3)


def test_ripple_shift_against_the_second_quiet_code(tmp_path):
    codes = [511, 512, 512, 513, 512, 511, 512, 512, 514, 512]
    done = run(tmp_path, "ripple", write(tmp_path / "capture.txt", conversion_capture([(0.0, code) for code in codes])))
    assert done.returncode == 0, done.stderr
    assert int(done.stdout.split("code_shift_lsb =")[1]) == 2


def test_too_few_conversions_fail(tmp_path):
    done = run(tmp_path, "dc", write(tmp_path / "capture.txt", conversion_capture([(0.0, 512)] * 3)))
    assert done.returncode != 0


# ------------------------------------------------------------------------------
# Bad captures
# ------------------------------------------------------------------------------

def test_missing_capture_fails(tmp_path):
    assert run(tmp_path, "dc", tmp_path / "absent.txt").returncode != 0


def test_truncated_capture_fails(tmp_path):
    path = write(tmp_path / "capture.txt", conversion_capture([(0.0, 512)] * 5))
    text = path.read_text()
    path.write_text(text[: len(text) // 2].rsplit("\n", 1)[0] + "\n1.0e-6 0.5\n")
    assert run(tmp_path, "dc", path).returncode != 0


def test_garbled_capture_fails(tmp_path):
    path = write(tmp_path / "capture.txt", trip_capture(0.5))
    path.write_text(path.read_text().replace("e-0", "x-0", 5))
    assert run(tmp_path, "trip", path).returncode != 0


def test_missing_column_fails(tmp_path):
    columns = trip_capture(0.5)
    del columns["dec"]
    assert run(tmp_path, "trip", write(tmp_path / "capture.txt", columns)).returncode != 0
