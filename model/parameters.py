# ==============================================================================
# parameters.py  model parameters from block runs at one corner
# ==============================================================================
"""Runs the model's own decks on the blocks of $SIGNOFF_NETLIST at the corner
of $SIGNOFF_HEADER and returns the parameter record that model/ converts with.

Every deck runs in $SIGNOFF_DIR with its log beside it. A deck that stops, a
bisection that ends on the edge of its search, or a figure missing from a log
raises ParameterError, so no record is made from a part of the runs.
"""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "decks"
FIXTURE = ROOT / "benches" / "comparator_fixture.sp"
LIBRARY = ("sampler", "cdac", "comparator", "input_short")

BOLTZMANN = 1.380649e-23
NOISE_LOW, NOISE_HIGH = 1e3, 1e11
HARMONICS = (2, 3, 4, 5)
TONE_CYCLES, TONE_SAMPLES = 15, 32
X_NODE_DROP = 0.2

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
TROUBLE = re.compile(r"^\s*(failure:|error\b|Error\b|ERROR\b|Fatal|.*Timestep too small|.*simulation\(s\) aborted)", re.M)


class ParameterError(Exception):
    pass


# ------------------------------------------------------------------------------
# Corner and files
# ------------------------------------------------------------------------------

def corner():
    """Conditions of the run, from signoff's environment."""
    try:
        found = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in
                 ("corner", "dir", "header", "netlist", "vdd", "temp", "vrefp", "vrefn", "vcm", "fclk", "vdd_min", "vdd_max")}
    except KeyError as error:
        raise ParameterError(f"{error.args[0]} is not set; run through signoff") from None
    for name in ("vdd", "temp", "vrefp", "vrefn", "vcm", "fclk", "vdd_min", "vdd_max"):
        found[name] = float(found[name])
    for name in ("dir", "header", "netlist"):
        found[name] = Path(found[name])
    return found


def expand(path, dropped=LIBRARY):
    """A project deck with its project includes written out and $ROOT filled in.

    The includes of the library's own cells are dropped, since the netlist
    brings those cells as signoff judges them (extracted or schematic).
    """
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"(?i)^\.include\s+(\S+)", line)
        if match and not match[1].startswith("/"):
            name = Path(match[1]).stem
            if match[1].startswith("circuit/") and name in dropped:
                continue
            lines += expand(ROOT / match[1], dropped).splitlines()
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


def run(name, body, where, log_name=None):
    """Runs one deck and returns its 'name = value' lines as numbers."""
    deck = where["dir"] / f"{name}.sp"
    log = where["dir"] / f"{log_name or name}.log"
    deck.write_text(f"nagcalsar model deck {name}\n.include {where['header']}\n.include {where['netlist']}\n{body}\n.end\n")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=where["dir"], stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    trouble = TROUBLE.search(text)
    if done.returncode != 0 or trouble:
        line = text[trouble.start():].splitlines()[0].strip() if trouble else f"exit code {done.returncode}"
        raise ParameterError(f"deck {name} failed ({line}); see {log}")
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values


def need(values, names, deck):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise ParameterError(f"deck {deck} printed no {', '.join(missing)}")
    return [values[name] for name in names]


def subcircuit(netlist, name):
    """Device lines of one subcircuit, continuations joined, as word lists."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?$(.*?)^\.ends", text)
    if not match:
        raise ParameterError(f"the netlist has no subcircuit {name}")
    return [line.split() for line in match[1].splitlines() if line.strip() and not line.lstrip().startswith("*")]


def keyword(words, key):
    for word in words:
        if word.lower().startswith(key + "="):
            return word.split("=", 1)[1]
    raise ParameterError(f"{words[0]} has no {key}")


def metres(text):
    scale = {"u": 1e-6, "n": 1e-9, "m": 1e-3, "p": 1e-12}
    match = re.fullmatch(r"([-+0-9.eE]+)([unmp]?)", text.strip().lower())
    if not match:
        raise ParameterError(f"'{text}' is not a length")
    return float(match[1]) * scale.get(match[2], 1.0)


# ------------------------------------------------------------------------------
# DAC and top-plate loads
# ------------------------------------------------------------------------------

def dac_halves(netlist):
    """(w, l) in metres of halves a and b of bits 0 to 8, as the cdac draws them."""
    halves = {}
    for words in subcircuit(netlist, "cdac"):
        match = re.fullmatch(r"(?i)xc([ab])(\d)", words[0])
        if match and words[3].lower() == "cap_cmim":
            halves[match[1].lower(), int(match[2])] = (metres(keyword(words, "w")), metres(keyword(words, "l")))
    missing = [f"{side}{bit}" for side in "ab" for bit in range(9) if (side, bit) not in halves]
    if missing:
        raise ParameterError(f"the cdac has no half {', '.join(missing)}")
    return halves


def capacitances(where):
    """Each half's capacitance and the plate loads, from one AC point."""
    halves = dac_halves(where["netlist"])
    lines = [(DECKS / "loads.sp").read_text(), "* DAC halves"]
    for (side, bit), (width, length) in sorted(halves.items()):
        lines.append(f"VH{side}{bit} H{side}{bit} 0 DC {{vcm}} AC 1")
        lines.append(f"XH{side}{bit} H{side}{bit} 0 cap_cmim w={width:.6g} l={length:.6g}")
    lines += [".control", "ac lin 1 1e6 1e6", "let w = 2*pi*real(frequency)"]
    probes = {"sampler": ("vps", "vns"), "short": ("vpx", "vnx"), "comparator": ("vpr", "vnr")}
    for name, (plus, minus) in probes.items():
        lines.append(f"let c_{name}_p = imag(-i({plus}))/w")
        lines.append(f"let c_{name}_n = imag(i({minus}))/w")
        lines.append(f'echo "{name}_p = $&c_{name}_p"')
        lines.append(f'echo "{name}_n = $&c_{name}_n"')
    for side, bit in sorted(halves):
        lines.append(f"let c_{side}{bit} = imag(-i(vh{side}{bit}))/w")
        lines.append(f'echo "half_{side}{bit} = $&c_{side}{bit}"')
    lines.append(".endc")
    values = run("loads", "\n".join(lines), where)

    a = need(values, [f"half_a{bit}" for bit in range(9)], "loads")
    b = need(values, [f"half_b{bit}" for bit in range(9)], "loads")
    loads = {side: sum(need(values, [f"{name}_{side}" for name in probes], "loads")) for side in "pn"}
    if min(a + b) <= 0 or min(loads.values()) <= 0:
        raise ParameterError("a capacitance came out zero or negative")
    area = [halves["a", bit][0] * halves["a", bit][1] * 1e12 for bit in range(9)]
    return {"p": {"a_f": a, "b_f": b}, "n": {"a_f": a, "b_f": b}, "area_um2": area,
            "mismatch_pct_um": 1.0, "parasitic_f": loads}


# ------------------------------------------------------------------------------
# Sampler
# ------------------------------------------------------------------------------

def harmonics(held, cycles=TONE_CYCLES, orders=HARMONICS):
    """Signed ratio of each harmonic to the fundamental in a coherent record.

    Harmonic k of a tone in bin c lands in bin k c mod N with the phase k phi
    of the fundamental's phi, so the ratio's real part is its in-phase share.
    """
    held = np.asarray(held, dtype=float)
    samples = len(held)
    if math.gcd(cycles, samples) != 1:
        raise ParameterError(f"{cycles} cycles in {samples} samples is not coherent")
    spectrum = np.fft.fft(held - held.mean())
    fundamental = spectrum[cycles]
    if abs(fundamental) == 0 or int(np.argmax(np.abs(spectrum[1:samples // 2 + 1]))) + 1 != cycles:
        raise ParameterError(f"the largest tone is not in bin {cycles}")
    rotation = fundamental / abs(fundamental)
    found = []
    for order in orders:
        position = order * cycles % samples
        if position in (0, cycles, samples - cycles):
            raise ParameterError(f"harmonic {order} folds onto bin {position}")
        found.append([order, float((spectrum[position] / (abs(fundamental) * rotation ** order)).real)])
    return found


def sampler(where):
    values = run("sampler", (DECKS / "sampler.sp").read_text(), where)
    held = [values[name] for name in sorted((key for key in values if key.startswith("held_")), key=lambda key: int(key[5:]))]
    if len(held) != TONE_SAMPLES:
        raise ParameterError(f"deck sampler printed {len(held)} held samples, not {TONE_SAMPLES}")
    tone, amplitude = need(values, ["tone", "amplitude"], "sampler")
    return {"tone_hz": tone, "amplitude_v": 2 * amplitude, "harmonics": harmonics(held)}


# ------------------------------------------------------------------------------
# Comparator trips, integration time and noise
# ------------------------------------------------------------------------------

def trips(where):
    fixture = expand(FIXTURE)
    values = run("comparator", fixture + (DECKS / "comparator.sp").read_text(), where)
    found = need(values, [f"trip_{row}" for row in range(7)] + ["integration"], "comparator")
    return dict(zip(["t128", "t127", "t255", "t0", "cal", "low", "high", "integration"], found))


def trip_table(found):
    """Trip by code: straight between the trips at 0 and 127 and at 128 and 255.

    The coupling capacitor's series law bends the steps by up to 1.5 from end
    to middle, which the straight halves leave out; the major carry between
    127 and 128 is simulated.
    """
    lower = np.linspace(found["t0"], found["t127"], 128)
    upper = np.linspace(found["t128"], found["t255"], 128)
    table = np.concatenate([lower, upper])
    if np.any(np.diff(table) <= 0):
        raise ParameterError("the trip does not rise with the trim code")
    return table.tolist()


def standin(netlist):
    """Input pair and tail switch of the comparator, as the netlist gives them."""
    pair, tail = [], []
    for words in subcircuit(netlist, "comparator"):
        if len(words) < 6 or not words[0].lower().startswith("x") or words[5].lower() != "sg13_lv_nmos":
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        if gate in ("inp", "inn"):
            pair.append(words)
        elif gate == "clk" and "tail" in (drain, source):
            tail.append(words)
    if not pair or not tail or {words[2].lower() for words in pair} != {"inp", "inn"}:
        raise ParameterError("the comparator's input pair and tail switch were not found in the netlist")
    return pair + tail


def noise(where, integration):
    """Input-referred rms noise of the integration phase, a linear stand-in.

    The pair and its tail switch, clock high, with each X node held 0.2 V
    below the supply and its current sensed, while the cross-coupled pairs are
    left out. The input-referred density is weighted by the integrator's
    window, |sin(pi f T)/(pi f T)|^2 over the integration time T.
    """
    devices = standin(where["netlist"])
    body = [".options sparse", "VSUPPLY VDD 0 {vdd}", "VGROUND VSS 0 0", "VCLOCK CLK 0 {vdd}",
            "VCOMMON CMI 0 {vcm}", "VIN IN 0 DC 0 AC 1", "EP INP CMI IN 0 0.5", "EN INN CMI IN 0 -0.5",
            f"VXA XAB 0 {{vdd - {X_NODE_DROP}}}", f"VXB XBB 0 {{vdd - {X_NODE_DROP}}}",
            "VMA XA XAB 0", "VMB XB XBB 0", "HA OUT MID VMA 1k", "HB MID 0 VMB -1k", "ROUT OUT 0 1e12"]
    body += [" ".join(words) for words in devices]
    body += [".control", f"noise v(out) vin dec 20 {NOISE_LOW:g} {NOISE_HIGH:g}", "setplot noise1",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=9", "wrdata noise_density.txt inoise_spectrum", ".endc"]
    run("noise", "\n".join(body), where)
    table = np.loadtxt(where["dir"] / "noise_density.txt", skiprows=1)
    if table.ndim != 2 or len(table) < 100 or not np.all(np.isfinite(table)):
        raise ParameterError("deck noise wrote no usable density")
    frequency, density = table[:, 0], table[:, 1]
    window = np.sinc(frequency * integration) ** 2
    variance = np.trapezoid(density ** 2 * window, frequency)
    return math.sqrt(variance)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def measure(where=None):
    """The model's parameter record at this corner."""
    where = where or corner()
    found = trips(where)
    return {
        "corner": where["corner"], "temp_c": where["temp"], "vdd": where["vdd"],
        "vdd_min": where["vdd_min"], "vdd_max": where["vdd_max"], "vrefp": where["vrefp"], "vrefn": where["vrefn"],
        "vcm": where["vcm"], "fclk_hz": where["fclk"], "cycles_per_conversion": 16,
        "source": f"block runs at {where['corner']} on the netlists of {where['netlist']}",
        "dac": capacitances(where),
        "sampler": sampler(where),
        "comparator": {"trip_v": trip_table(found), "centring_v": found["cal"] - found["t128"],
                       "noise_rms_v": noise(where, found["integration"]), "integration_s": found["integration"],
                       "supply_v_per_v": (found["high"] - found["low"]) / (where["vdd_max"] - where["vdd_min"])},
        "sequencer": {"votes": 5, "majority": 3},
    }
