# ==============================================================================
# plots.py  datasheet curves from the datasheet runs
# ==============================================================================
"""Draws the datasheet's curves into doc/ from the runs of `make datasheet`.

    python3 -m model.plots

The runs are the model bench at every corner, the trim sweep at tt and the
agreement bench at tt, each in its own folder under build/signoff. The
model's records use the seeds of model.converter.figures, so each curve is the
one behind the printed figure.
"""

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model.calibration import trim
from model.converter import (SNDR_CYCLES, SNDR_SAMPLES, convert, dnl_draws, load_parameters,
                             sine_inputs, transition_levels)
from model.dac import drawn, nominal
from model.measure import sndr_db

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "doc"
RUNS = ROOT / "build" / "signoff"
MODEL_RUNS = RUNS / "datasheet_model" / "spec" / "model"
SWEEP_LOG = RUNS / "datasheet_sweep" / "spec" / "sweep" / "tt" / "run.log"
AGREEMENT_LOG = RUNS / "datasheet_agreement" / "spec" / "agreement" / "tt" / "command.log"
CORNERS = ("tt", "ss_cold", "ff_hot")
SIZE = (5.0, 3.2)
DPI = 110


def figure():
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    return fig, axes


def save(fig, name):
    fig.tight_layout()
    fig.savefig(DOC / name)
    plt.close(fig)
    print(f"wrote doc/{name}")


def printed(path, pattern):
    """{name: value} of the 'name = value' lines of a log that match pattern."""
    text = Path(path).read_text()
    found = {match[1]: float(match[2]) for match in re.finditer(rf"(?m)^({pattern})\s*=\s*(\S+)", text)}
    if not found:
        raise SystemExit(f"{path}: no line matches {pattern}")
    return found


# ------------------------------------------------------------------------------
# Trim trip against code
# ------------------------------------------------------------------------------

def trim_plot():
    trips = printed(SWEEP_LOG, r"trip_code_\d+")
    codes = sorted(int(name.rsplit("_", 1)[1]) for name in trips)
    values = [trips[f"trip_code_{code}"] for code in codes]
    fig, axes = figure()
    axes.plot(codes, values, "o-", markersize=3)
    axes.set_xlabel("trim code")
    axes.set_ylabel("trip point (mV)")
    axes.set_title("Comparator trip against trim code, extracted comparator, tt", fontsize=9)
    save(fig, "trim_trip.png")


# ------------------------------------------------------------------------------
# Model spectrum at the worst corner
# ------------------------------------------------------------------------------

def record_codes(parameters, seed=1):
    """The SNDR record of figures(parameters, seed), drawn the same way."""
    startup, _, mismatch, sine, _ = np.random.SeedSequence(seed).spawn(5)
    rng = np.random.default_rng
    _, residual = trim(parameters, rng(startup))
    instance = drawn(parameters, [rng(mismatch)])
    return convert(parameters, sine_inputs(parameters), instance, residual, rng(sine), dynamic=True)


def spectrum_plot(records):
    codes = {corner: np.asarray(record_codes(parameters), dtype=float).ravel() for corner, parameters in records.items()}
    sndrs = {corner: sndr_db(record, SNDR_SAMPLES, SNDR_CYCLES) for corner, record in codes.items()}
    worst = min(sndrs, key=sndrs.get)
    parameters, codes, sndr = records[worst], codes[worst], sndrs[worst]
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    spectrum /= spectrum[SNDR_CYCLES]
    frequency = np.arange(len(spectrum)) * parameters.rate_hz / SNDR_SAMPLES
    fig, axes = figure()
    axes.plot(frequency[1:] / 1e3, 10 * np.log10(spectrum[1:] + 1e-20), linewidth=0.5)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_title(f"Model spectrum at {worst}, -1 dBFS, {SNDR_SAMPLES} points: SNDR {sndr:.1f} dB", fontsize=9)
    save(fig, "model_spectrum.png")
    return worst


# ------------------------------------------------------------------------------
# DNL over the mismatch draws
# ------------------------------------------------------------------------------

def dnl_plot(records):
    fig, axes = figure()
    for corner, parameters in records.items():
        startup, _, _, _, draws = np.random.SeedSequence(1).spawn(5)
        _, residual = trim(parameters, np.random.default_rng(startup))
        worst, _ = dnl_draws(parameters, 200, draws, residual)
        axes.hist(worst, bins=30, histtype="step", label=corner)
    axes.axvline(0.8, color="k", linewidth=0.8, linestyle="--")
    axes.set_xlabel("largest |DNL| of a draw (LSB)")
    axes.set_ylabel("draws of 200")
    axes.set_title("Model DNL over 200 mismatch draws, limit 0.8 LSB", fontsize=9)
    axes.legend(fontsize=8)
    save(fig, "model_dnl.png")


# ------------------------------------------------------------------------------
# Codes against input
# ------------------------------------------------------------------------------

def transfer_plot(records):
    parameters = records["tt"]
    startup = np.random.SeedSequence(1).spawn(5)[0]
    _, residual = trim(parameters, np.random.default_rng(startup))
    levels = np.asarray(transition_levels(parameters, nominal(parameters), residual)).ravel()
    lsb = parameters.lsb_v
    error = levels / lsb - (np.arange(1, 1024) - 512)
    log = AGREEMENT_LOG
    inputs = printed(log, r"input_\d_mv")
    transistor = printed(log, r"transistor_code_\d")
    model = printed(log, r"model_code_\d")
    fig, axes = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.5), dpi=DPI, sharex=True)
    for one in axes:
        one.grid(True, linewidth=0.4, alpha=0.6)
    axes[0].plot(levels * 1e3, np.arange(1, 1024), linewidth=0.8, label="model, tt")
    points = sorted(inputs)
    axes[0].plot([inputs[name] for name in points], [transistor[f"transistor_code_{name[6]}"] for name in points],
                 "o", markersize=4, label="transistors, tt")
    axes[0].set_ylabel("code")
    axes[0].legend(fontsize=8)
    axes[0].set_title("Codes against differential input", fontsize=9)
    axes[1].plot(levels * 1e3, error, ".", markersize=1)
    axes[1].set_xlabel("input (mV)")
    axes[1].set_ylabel("transition error (LSB)")
    save(fig, "codes_input.png")
    return {name: (inputs[name], transistor[f"transistor_code_{name[6]}"], model[f"model_code_{name[6]}"]) for name in points}


def main():
    records = {corner: load_parameters(MODEL_RUNS / corner / "params.json") for corner in CORNERS}
    trim_plot()
    worst = spectrum_plot(records)
    print(f"worst corner: {worst}")
    dnl_plot(records)
    for name, (vin, transistor, model) in transfer_plot(records).items():
        print(f"{vin:8.1f} mV: transistors {transistor:.0f}, model {model:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
