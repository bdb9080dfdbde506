# ==============================================================================
# test_cosim.py  sequencer in d_cosim with fixed decisions
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
VDD, PERIOD = 1.2, 62.5e-9

CAL_DONE_EDGE = 61
FIRST_SAMPLE_EDGE = CAL_DONE_EDGE + 1
CONVERSION = 16
LAUNCH = 2e-9   # bridges, logic delay and buffer after a clock edge

HEADER = f"""\
.lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib {KIT}/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib {KIT}/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
"""

STARTUP = "set num_threads=1\nset ngbehavior=hsa\n" + "".join(
    f"osdi '{KIT}/libs.tech/ngspice/osdi/{name}.osdi'\n" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"))


# ------------------------------------------------------------------------------
# Deck and run
# ------------------------------------------------------------------------------

def expand(path):
    """The deck with $ROOT set and the project's own includes read in, as sign-off reads it."""
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), path.read_text())
    lines = []
    for line in text.split("\n"):
        match = re.match(r"""\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match and (ROOT / match[1]).is_file():
            lines += expand(ROOT / match[1]).split("\n")
        else:
            lines.append(line)
    return "\n".join(lines)


class Capture:
    """Waveforms written by the deck, with the clock edges numbered from reset release."""

    def __init__(self, path):
        names, *rows = path.read_text().strip().split("\n")
        data = np.loadtxt(rows, ndmin=2)
        self.columns = {re.sub(r"^v\((.*)\)$", r"\1", name): data[:, index] for index, name in enumerate(names.split())}
        self.time = self.columns["time"]
        self.release = self.rising("rst_n")[0]
        clock = self.rising("clk")
        self.edges = clock[clock > self.release]

    def crossings(self, name, rising):
        value = self.columns[name] - VDD / 2
        below = value < 0
        index = np.flatnonzero(below[:-1] & ~below[1:] if rising else ~below[:-1] & below[1:])
        step = self.time[index + 1] - self.time[index]
        return self.time[index] - value[index] * step / (value[index + 1] - value[index])

    def rising(self, name):
        return self.crossings(name, True)

    def falling(self, name):
        return self.crossings(name, False)

    def edge(self, time):
        """Number of the rising clock edge (1 = first with RST_N high) that launched a change at time."""
        before = np.flatnonzero(self.edges < time)
        assert before.size and time - self.edges[before[-1]] < LAUNCH, f"change at {time * 1e9:.2f} ns follows no rising edge"
        return int(before[-1]) + 1

    def half_edge(self, time):
        """Number of the rising edge whose cycle holds the falling edge that launched a change at time."""
        falling = self.falling("clk")
        before = np.flatnonzero(falling < time)
        assert before.size and time - falling[before[-1]] < LAUNCH, f"change at {time * 1e9:.2f} ns follows no falling edge"
        return int(np.sum(self.edges < falling[before[-1]]))

    def level(self, name, time):
        return bool(np.interp(time, self.time, self.columns[name]) > VDD / 2)

    def word(self, name, bits, time):
        return sum(self.level(f"{name}{bit}", time) << bit for bit in range(bits))


def simulate(folder, level):
    subprocess.run(["make", "cosim"], cwd=ROOT, check=True, capture_output=True)
    deck = expand(DECK)
    deck, count = re.subn(r"dec_level=1\b", f"dec_level={level}", deck)
    assert count == 1
    (folder / "deck.sp").write_text(deck)
    (folder / "hdr.sp").write_text(HEADER)
    (folder / ".spiceinit").write_text(STARTUP)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log[-2000:]
    assert not re.search(r"(?i)failed to load|cannot open|^error", log, re.M), log[-2000:]
    return Capture(folder / "cosim_smoke.txt")


@pytest.fixture(scope="module", params=[1, 0], ids=["dec_high", "dec_low"])
def capture(request, tmp_path_factory):
    return request.param, simulate(tmp_path_factory.mktemp(f"cosim_dec{request.param}"), request.param)


# ------------------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------------------

def test_cal_done_edge(capture):
    _, run = capture
    rises = run.rising("cal_done")
    assert len(rises) == 1 and len(run.falling("cal_done")) == 0
    assert run.edge(rises[0]) == CAL_DONE_EDGE
    assert [run.edge(time) for time in run.falling("cal")] == [CAL_DONE_EDGE]


def test_calibration_strobes(capture):
    _, run = capture
    done = run.rising("cal_done")[0]
    edges = [run.edge(time) for time in run.rising("strobe") if time < done]
    expected = [13 + 6 * bit + step for bit in range(8) for step in range(1, 6)]
    assert edges == expected


def test_trim(capture):
    level, run = capture
    done = run.rising("cal_done")[0]
    assert run.word("trim", 8, run.release - 10e-9) == 128
    assert run.word("trim", 8, run.time[-1]) == (255 if level else 0)
    assert not run.level("trim_saturated", done - PERIOD / 2)
    assert run.level("trim_saturated", run.time[-1])


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------

def test_sample(capture):
    _, run = capture
    rises, falls = run.rising("sample"), run.falling("sample")
    assert [run.edge(time) for time in rises] == [FIRST_SAMPLE_EDGE + CONVERSION * index for index in range(len(rises))]
    assert [run.half_edge(time) for time in falls] == [FIRST_SAMPLE_EDGE + 4 + CONVERSION * index for index in range(len(falls))]
    assert len(falls) >= 2
    assert np.allclose((falls - rises[:len(falls)]) / PERIOD, 4.5, atol=0.02)


def test_conversion_strobes(capture):
    _, run = capture
    done = run.rising("cal_done")[0]
    edges = [run.edge(time) for time in run.rising("strobe") if time > done]
    expected = [FIRST_SAMPLE_EDGE + CONVERSION * index + cycle for index in range(2) for cycle in range(5, 15)]
    assert edges[:20] == expected


def test_first_codes(capture):
    level, run = capture
    rises, falls = run.rising("dout_valid"), run.falling("dout_valid")
    assert [run.edge(time) for time in rises] == [FIRST_SAMPLE_EDGE + 15, FIRST_SAMPLE_EDGE + 15 + CONVERSION]
    assert np.allclose((falls - rises[:len(falls)]) / PERIOD, 1, atol=0.02)
    for time in rises:
        assert run.word("dout", 10, time + PERIOD / 2) == (1023 if level else 0)
