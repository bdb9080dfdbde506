# ==============================================================================
# test_logic.py  tests of the sequencer testbench and reset test
# ==============================================================================

import importlib.util
import re
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_run", ROOT / "verif" / "run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)

TRIM_RESET = "TRIM          <= 8'd128;"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    out = tmp_path_factory.mktemp("logic_bench")
    return out, run.build_bench(out, ROOT / "rtl")


def rtl_copy(folder, old, new):
    """The RTL in folder, with one line of the sequencer replaced."""
    for source in (ROOT / "rtl").glob("*.sv"):
        shutil.copy(source, folder / source.name)
    sequencer = folder / "sar_sequencer.sv"
    text = sequencer.read_text()
    assert text.count(old) == 1
    sequencer.write_text(text.replace(old, new))
    return folder


# ------------------------------------------------------------------------------
# Testbench
# ------------------------------------------------------------------------------

def test_bench_passes(bench):
    out, binary = bench
    figures = run.run_bench(binary, out)
    assert figures["failures"] == 0 and figures["checks"] > 500


def test_wrong_expected_trim_counted(bench):
    out, binary = bench
    assert run.run_bench(binary, out, ["+wrong_expected_trim"])["failures"] == 1


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def test_reset_test_passes(tmp_path):
    assert run.reset_test(tmp_path, ROOT / "rtl")["unknown_outputs"] == 0


def test_unknown_trim_counted(tmp_path):
    (tmp_path / "rtl").mkdir()
    rtl = rtl_copy(tmp_path / "rtl", TRIM_RESET, "")
    assert run.reset_test(tmp_path, rtl)["unknown_outputs"] == 16


# ------------------------------------------------------------------------------
# Log reading
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("log", [
    "checks = 12\n",
    "failures = 0\n",
    "checks = 0\nfailures = 0\n",
    "checks = 12\nfailures = 0\nfailures = 0\n",
    "checks = 12\nfailures = -1\n",
])
def test_unread_log_is_an_error(log):
    with pytest.raises(run.RunError):
        run.read_figures(log, ["failures"])


def test_read_figures():
    assert run.read_figures("FAIL in cycle 3: x\nchecks = 12\nfailures = 2\n", ["failures"]) == {"checks": 12, "failures": 2}


def test_failed_tool_is_an_error(tmp_path):
    with pytest.raises(run.RunError, match=re.escape("status 1")):
        run.call(["false"], tmp_path / "false.log", tmp_path)
